* Synthetic stand-in for tests/test_datasheet.py, no simulation behind it
* core, extracted by Magic
.subckt core tail1 vb_first vb_last vc vcd ndiode vss
.ends
* bias
.subckt bias ibias vref nbias ncas vdd vss
.ends
* tia
.subckt tia ph tail vref nbias ncas vdd vss
.ends
* trim_dac
.subckt trim_dac ndiode vc trim0 trim1 trim2 trim3 trim4 vss
.ends
