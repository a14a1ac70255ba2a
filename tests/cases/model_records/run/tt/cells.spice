* The cells of bench model
* core, extracted by Magic
.subckt core tail1 vss
r1 tail1 vss 1meg
.ends core
