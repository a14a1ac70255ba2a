// Window register of the centroid channel, written and read back over a serial port.
`timescale 1ns / 1ps

module window (
    input  logic        sclk,
    input  logic        rst_n,
    input  logic        cs_n,
    input  logic        sdi,
    output logic        sdo,
    output logic [16:1] en
);

    logic [3:0] count;          // bits shifted in this frame, held at 15
    logic [7:0] shift;
    logic [3:0] first;
    logic [3:0] last;
    logic       on;
    logic       refused;        // the last ninth bit carried first > last
    logic       next_bit;
    logic       sdo_bit;
    logic       started;
    logic [9:0] readback;

    // FRAME STATE
    // A frame's counters are cleared while cs_n is high, so a cut frame leaves nothing behind.
    wire frame_rst_n = rst_n & ~cs_n;

    always_ff @(posedge sclk or negedge frame_rst_n)
        if (!frame_rst_n)
            count <= 4'd0;
        else if (count != 4'd15)
            count <= count + 4'd1;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            shift <= 8'd0;
        else if (!cs_n)
            shift <= {shift[6:0], sdi};

    // APPLY ON THE NINTH BIT
    wire       ninth     = !cs_n && count == 4'd8;
    wire [3:0] new_first = shift[7:4];
    wire [3:0] new_last  = shift[3:0];
    wire       new_on    = sdi;
    wire       accept    = new_first <= new_last;

    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            first   <= 4'd0;
            last    <= 4'd15;
            on      <= 1'b0;
            refused <= 1'b0;
        end else if (ninth) begin
            refused <= !accept;
            if (accept) begin
                first <= new_first;
                last  <= new_last;
                on    <= new_on;
            end
        end

    // PIXEL ENABLES
    // The enables come straight from flip-flops, so the TIAs never see a decoding glitch.
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            en <= '1;
        else if (ninth && accept)
            for (int pixel = 1; pixel <= 16; pixel++)
                en[pixel] <= !new_on || (pixel - 1 >= new_first && pixel - 1 <= new_last);

    // READ-BACK
    // Each bit is chosen at a rising edge from the state before that edge, so the tenth bit
    // still reports the previous frame, and it is driven out at the falling edge after.
    assign readback = {first, last, on, refused};

    always_ff @(posedge sclk or negedge frame_rst_n)
        if (!frame_rst_n)
            next_bit <= 1'b0;
        else
            next_bit <= count < 4'd9 ? readback[4'd8 - count] : 1'b0;

    always_ff @(negedge sclk or negedge frame_rst_n)
        if (!frame_rst_n) begin
            sdo_bit <= 1'b0;
            started <= 1'b0;
        end else begin
            sdo_bit <= next_bit;
            started <= 1'b1;
        end

    assign sdo = !cs_n && (started ? sdo_bit : readback[9]);

endmodule
