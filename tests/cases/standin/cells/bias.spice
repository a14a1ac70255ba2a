.subckt bias ibias vref nbias ncas vdd vss
runused ibias vss 1g
.ends bias
