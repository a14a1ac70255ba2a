* bias
* Synthetic stand-in for tests/test_datasheet.py, no simulation behind it
