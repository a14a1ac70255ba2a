.subckt buffer in out oe pbuf vdd vss

* FOLLOWER
* An ideal follower with 1.5 mV (0.1 px) of offset, behind 1 kohm, so the reading at out sits
* 0.1 px above the one at vc.
bdrv drv vss v=v(in)+1.5m
rdrv drv out 1k
.ends buffer
