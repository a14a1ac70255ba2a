.subckt trim_dac ndiode vc trim0 trim1 trim2 trim3 trim4 vss

* OFFSET-BINARY SINK
* 75 nA a code into the core's 10 kohm is 0.75 mV, one LSB; code 16 sinks nothing.
bdac vc vss i=75n*(u(v(trim0)-0.9) + 2*u(v(trim1)-0.9) + 4*u(v(trim2)-0.9) + 8*u(v(trim3)-0.9) + 16*u(v(trim4)-0.9) - 16)
.ends trim_dac
