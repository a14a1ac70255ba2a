// Self-checking testbench of the window register against its own model of the decode.
`timescale 1ns / 1ps

module window_tb;

    localparam real HALF = 25.0;    // 20 MHz sclk

    logic        sclk = 1'b0;
    logic        rst_n;         // unknown until the first reset, so its fall is an edge
    logic        cs_n;
    logic        sdi = 1'b0;
    wire         sdo;
    wire  [16:1] en;

    window dut (.sclk, .rst_n, .cs_n, .sdi, .sdo, .en);

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    int seed = 17;
    int lengths[3] = '{9, 10, 16};

    // REFERENCE MODEL
    logic [3:0] model_first = 4'd0;
    logic [3:0] model_last = 4'd15;
    logic       model_on = 1'b0;
    logic       model_refused = 1'b0;

    function automatic logic [15:0] model_enables();
        logic [16:0] upto_last, below_first;
        if (!model_on)
            return 16'hffff;
        upto_last = (17'd1 << (model_last + 1)) - 17'd1;
        below_first = (17'd1 << model_first) - 17'd1;
        return upto_last[15:0] & ~below_first[15:0];
    endfunction

    function automatic logic model_readback(int bit_number);
        logic [9:0] word = {model_first, model_last, model_on, model_refused};
        return bit_number <= 10 ? word[10 - bit_number] : 1'b0;
    endfunction

    // SERIAL MASTER
    // Mode 0: sdi is set while sclk is low and sdo is taken just before each rising edge.
    // The first bits_in bits of data are sent, most significant first, from bit 15 down.
    task automatic send(input int bits_in, input logic [15:0] data, output logic [15:0] heard);
        heard = '0;
        cs_n = 1'b0;
        for (int index = 0; index < bits_in; index++) begin
            sdi = data[15 - index];
            #(HALF - 1.0);
            heard[15 - index] = sdo;
            #1.0 sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
        #HALF cs_n = 1'b1;
        sdi = 1'bx;
        #(2.0 * HALF);
    endtask

    // FRAME AND CHECKS
    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t %s", $time, what);
        end
    endtask

    task automatic frame(input int bits_in, input logic [3:0] first, input logic [3:0] last,
                         input logic on, input logic [6:0] tail);
        logic [15:0] data, heard;
        data = {first, last, on, tail};
        send(bits_in, data, heard);

        for (int bit_number = 1; bit_number <= bits_in; bit_number++)
            check(heard[16 - bit_number] === model_readback(bit_number),
                  $sformatf("sdo bit %0d of a %0d-bit frame %h", bit_number, bits_in, data));

        if (bits_in >= 9) begin
            model_refused = first > last;
            if (!model_refused) begin
                model_first = first;
                model_last = last;
                model_on = on;
            end
        end

        check(en === model_enables(),
              $sformatf("en %h, model %h after a %0d-bit frame %h", en, model_enables(), bits_in, data));
        check(sdo === 1'b0, "sdo not low between frames");
    endtask

    task automatic count_unknowns(input string what);
        if ((^{en, sdo}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %0t %s en %b sdo %b", $time, what, en, sdo);
        end
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #(4.0 * HALF);
        count_unknowns("in reset");
        rst_n = 1'b1;
        #(2.0 * HALF);
        count_unknowns("after reset");
        model_first = 4'd0;
        model_last = 4'd15;
        model_on = 1'b0;
        model_refused = 1'b0;
        check(en === 16'hffff, "en after reset");
    endtask

    initial begin
        logic [15:0] random_bits;
        int length;

        // RESET
        // Idle inputs are unknown, so anything that leaks from them shows at the outputs.
        sdi = 1'bx;
        cs_n = 1'b1;
        reset_pulse();
        frame(9, 4'd3, 4'd7, 1'b1, 7'd0);
        frame(16, 4'd0, 4'd15, 1'b0, 7'd0);
        count_unknowns("first frames after reset");

        // RESET IN A FRAME
        cs_n = 1'b0;
        sdi = 1'b1;
        for (int index = 0; index < 5; index++) begin
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
        reset_pulse();
        cs_n = 1'b1;
        sdi = 1'bx;
        #(2.0 * HALF);
        frame(10, 4'd5, 4'd11, 1'b1, 7'd0);
        count_unknowns("frame after a reset in a frame");

        // EVERY WINDOW
        // Ten- and sixteen-bit frames carry random bits past the ninth, which must be ignored.
        foreach (lengths[i]) begin
            for (int first = 0; first < 16; first++)
                for (int last = 0; last < 16; last++) begin
                    random_bits = $urandom(seed);
                    seed = random_bits;
                    frame(lengths[i], first[3:0], last[3:0], 1'b1, random_bits[6:0]);
                end
        end

        // WINDOW OFF
        for (int first = 0; first < 16; first++)
            for (int last = 0; last < 16; last++)
                frame(10, first[3:0], last[3:0], 1'b0, 7'd0);

        // CUT FRAMES
        for (int cut = 0; cut < 9; cut++) begin
            frame(10, 4'd4, 4'd10, 1'b1, 7'd0);
            frame(cut, 4'd0, 4'd15, 1'b0, 7'h7f);
            frame(cut, 4'd12, 4'd13, 1'b1, 7'h7f);
            frame(10, 4'd4, 4'd10, 1'b1, 7'd0);
        end

        // REFUSED FRAMES
        frame(10, 4'd5, 4'd11, 1'b1, 7'd0);
        frame(10, 4'd11, 4'd5, 1'b1, 7'd0);
        frame(10, 4'd15, 4'd0, 1'b0, 7'd0);
        frame(10, 4'd8, 4'd8, 1'b1, 7'd0);
        frame(10, 4'd9, 4'd8, 1'b0, 7'd0);
        frame(10, 4'd9, 4'd9, 1'b0, 7'd0);

        // RANDOM FRAMES
        for (int index = 0; index < 1000; index++) begin
            random_bits = $urandom(seed);
            seed = random_bits;
            length = $urandom(seed) % 17;
            frame(length, random_bits[15:12], random_bits[11:8], random_bits[7], random_bits[6:0]);
        end

        // RESET AFTER A WINDOW
        frame(10, 4'd2, 4'd6, 1'b1, 7'd0);
        reset_pulse();
        frame(10, 4'd0, 4'd15, 1'b1, 7'd0);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknowns_after_reset = %0d", unknowns);
        $display("window_tb finished");
        $finish;
    end

endmodule
