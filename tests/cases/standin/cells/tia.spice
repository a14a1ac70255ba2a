.subckt tia ph tail vref nbias ncas vdd vss
.ends tia
