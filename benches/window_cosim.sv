// Window register on one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module window_cosim (
    input  logic [3:0]  pins_in,    // rst_n, cs_n, sclk, sdi
    output logic [16:0] pins_out    // en[16:1], sdo
);

    window window_register (
        .sclk  (pins_in[1]),
        .rst_n (pins_in[3]),
        .cs_n  (pins_in[2]),
        .sdi   (pins_in[0]),
        .sdo   (pins_out[0]),
        .en    (pins_out[16:1])
    );

endmodule
