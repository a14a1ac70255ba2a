.subckt tia ph tail en vref nbias ncas vdd vss
.ends tia
