.subckt tia ph tail vref nbias ncas vdd vss
runused ph vss 1g
.ends tia
