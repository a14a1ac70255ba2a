* tt, stand-in for tests/test_model_records.py
.temp 27
.param vdd=1.8
