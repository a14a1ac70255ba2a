.subckt pair tail tap vc ndiode
runused tail ndiode 1g
.ends pair
