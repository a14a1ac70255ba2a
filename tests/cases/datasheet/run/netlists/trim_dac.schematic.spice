* trim_dac
* Synthetic stand-in for tests/test_datasheet.py, no simulation behind it
