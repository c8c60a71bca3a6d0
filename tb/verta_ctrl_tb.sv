`timescale 1ns / 1ps

module verta_ctrl_tb;

    // 50 MHz serial clock, chain skew of a few board traces
    localparam real HALF = 10.0;
    localparam real SKEW = 2.0;

    logic       sclk = 1'b0;
    logic       sdi;
    logic       le;
    logic       ps;
    logic       mode6;
    logic [5:0] d;
    logic       rst_n;
    logic       second_late = 1'b1;
    logic       sclk_delayed;
    logic       sclk_first;
    logic       sclk_second;

    logic [5:0] att_first;
    logic [5:0] att_second;
    logic       sdo_first;
    logic       sdo_second;
    logic       err_first;
    logic       err_second;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    assign #(SKEW) sclk_delayed = sclk;
    assign sclk_first  = second_late ? sclk : sclk_delayed;
    assign sclk_second = second_late ? sclk_delayed : sclk;

    verta_ctrl first (
        .SCLK(sclk_first), .SDI(sdi), .LE(le), .PS(ps), .MODE6(mode6), .D(d), .RST_N(rst_n),
        .ATT(att_first), .SDO(sdo_first), .ERR(err_first)
    );

    verta_ctrl second (
        .SCLK(sclk_second), .SDI(sdo_first), .LE(le), .PS(ps), .MODE6(mode6), .D(d), .RST_N(rst_n),
        .ATT(att_second), .SDO(sdo_second), .ERR(err_second)
    );

    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            $display("fail: %0s-bit mode, %s: got %b, expected %b at %0t ns", mode6 ? "6" : "5", what, got, want,
                     $time);
        end
    endtask

    // the state that a frame byte or a parallel word loads at the present mode
    function automatic logic [5:0] loaded(input logic [7:0] bits);
        return mode6 ? bits[5:0] : {1'b0, bits[4:0]};
    endfunction

    function automatic logic [5:0] top();
        return mode6 ? 6'd63 : 6'd31;
    endfunction

    task automatic expect_first(input string what, input logic [5:0] att, input logic err);
        check({what, ", ATT"}, att_first, att);
        check({what, ", ERR"}, err_first, err);
    endtask

    task automatic expect_both(input string what, input logic [5:0] att, input logic err);
        expect_first({what, ", first"}, att, err);
        check({what, ", second, ATT"}, att_second, att);
        check({what, ", second, ERR"}, err_second, err);
    endtask

    task automatic expect_reset(input string what);
        expect_both(what, top(), 1'b0);
        check({what, ", first, SDO"}, sdo_first, 1'b1);
        check({what, ", second, SDO"}, sdo_second, 1'b1);
    endtask

    // data moves 5 ns after the falling edge, MSB first
    task automatic shift_bits(input logic [31:0] bits, input int length);
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(HALF / 2) sclk = 1'b1;
            #(HALF) sclk = 1'b0;
            #(HALF / 2);
        end
    endtask

    // LE rises well after the last falling edge of the skewed clock
    task automatic latch();
        #(HALF) le = 1'b1;
        #(HALF) le = 1'b0;
        #(HALF);
    endtask

    task automatic frame(input logic [31:0] bits, input int length);
        shift_bits(bits, length);
        latch();
    endtask

    task automatic reset();
        #(HALF) rst_n = 1'b0;
        #(HALF) rst_n = 1'b1;
        #(HALF);
    endtask

    // every code through two chained elements, the first element's frame sent last
    task automatic chain_codes(input logic late);
        logic [5:0] first;
        logic [5:0] second;
        string      skew;
        second_late = late;
        skew = late ? "late" : "early";
        for (int i = 0; i < 64; i++) begin
            first  = i;
            second = 63 - i;
            frame({2'b00, second, 2'b00, first}, 16);
            expect_first($sformatf("chain, second %s, code %0d, first", skew, i), loaded(first), 1'b0);
            check($sformatf("chain, second %s, code %0d, second, ATT", skew, i), att_second, loaded(second));
            check($sformatf("chain, second %s, code %0d, second, ERR", skew, i), err_second, 1'b0);
        end
    endtask

    // Every code from 0 to 63 is sent in both modes, so that the 5-bit mode is shown to drop bit 5.
    task automatic run_mode(input logic wide);
        logic [15:0] pattern;
        logic [5:0]  code;

        // reset with every other input unknown; MODE6 is strapped, so it is known throughout
        mode6 = wide;
        rst_n = 1'b0;
        sdi   = 1'bx;
        le    = 1'bx;
        ps    = 1'bx;
        d     = 'x;
        sclk  = 1'bx;
        #(HALF);
        expect_reset("in reset");
        sclk = 1'b0;
        sdi  = 1'b0;
        le   = 1'b0;
        ps   = 1'b1;
        d    = 6'd0;
        #(HALF) rst_n = 1'b1;
        #(HALF);
        unknown_outputs += $countbits({att_first, sdo_first, err_first, att_second, sdo_second, err_second},
                                      'x, 'z);
        expect_reset("after reset");

        // stray LE after reset, twice
        latch();
        expect_both("stray LE after reset", top(), 1'b1);
        latch();
        expect_both("second stray LE", top(), 1'b1);

        // good frame, then a stray LE
        shift_bits(8'b000_10101, 8);
        expect_first("shifted, not latched", top(), 1'b1);
        latch();
        expect_first("8-bit frame", 6'd21, 1'b0);
        latch();
        expect_first("stray LE after a good frame", 6'd21, 1'b1);
        frame(8'b001_01010, 8);
        expect_first("8-bit frame after a stray LE", loaded(8'b001_01010), 1'b0);

        // short and long frames
        frame(7'b01_00111, 7);
        expect_first("7-bit frame", loaded(8'b001_01010), 1'b1);
        frame(8'b001_00011, 8);
        expect_first("8-bit frame after 7 bits", loaded(8'b001_00011), 1'b0);
        frame(9'b0001_11100, 9);
        expect_first("9-bit frame", loaded(8'b001_00011), 1'b1);
        frame(8'b000_11001, 8);
        expect_first("8-bit frame after 9 bits", 6'd25, 1'b0);
        frame(15'b0, 15);
        expect_first("15-bit frame", 6'd25, 1'b1);
        frame({8'b101_00101, 8'b001_00110}, 16);
        expect_first("16-bit frame", loaded(8'b001_00110), 1'b0);
        frame(17'h1_ffff, 17);
        expect_first("17-bit frame", loaded(8'b001_00110), 1'b1);
        frame({16'hffff, 8'b000_10001}, 24);
        expect_first("24-bit frame", 6'd17, 1'b0);

        // reserved bits ignored
        frame(8'b110_01100, 8);
        expect_first("bits 6 and 7 set", 6'd12, 1'b0);
        frame(8'b111_01101, 8);
        expect_first("bits 5 to 7 set", loaded(8'b111_01101), 1'b0);
        frame(8'b001_00000, 8);
        expect_first("bit 5 alone", loaded(8'b001_00000), 1'b0);

        // every code, one element
        for (int i = 0; i < 64; i++) begin
            code = i;
            frame({2'b10, code}, 8);
            expect_first($sformatf("serial code %0d", i), loaded(code), 1'b0);
        end

        // two elements, second clocked late, then early
        chain_codes(1'b1);
        chain_codes(1'b0);
        second_late = 1'b1;

        // reset in the middle of a frame, SCLK high
        frame(8'b000_01001, 8);
        frame(7'b0, 7);
        expect_first("before reset in a frame", 6'd9, 1'b1);
        shift_bits(4'b0101, 4);
        sdi = 1'b0;
        #(HALF / 2) sclk = 1'b1;
        #(HALF / 2) rst_n = 1'b0;
        #1;
        expect_reset("reset in a frame");
        #(HALF / 2 - 1) sclk = 1'b0;
        #(HALF) rst_n = 1'b1;
        #(HALF);
        frame(4'b1010, 4);
        expect_both("4 bits after reset in a frame", top(), 1'b1);
        frame(8'b000_00111, 8);
        expect_first("8-bit frame after reset in a frame", 6'd7, 1'b0);
        check("8-bit frame after reset in a frame, second, ERR", err_second, 1'b0);

        // SDO sampled just before each rising edge, shift register from reset
        reset();
        pattern = 16'b1011_0010_0110_1001;
        for (int i = 0; i < 16; i++) begin
            sdi = pattern[15 - i];
            #(HALF / 2 - 1);
            check($sformatf("SDO before edge %0d", i), sdo_first, i < 8 ? 1'b1 : pattern[23 - i]);
            #1 sclk = 1'b1;
            #(HALF) sclk = 1'b0;
            #(HALF / 2);
        end
        latch();
        expect_first("after SDO readback", loaded(pattern[7:0]), 1'b0);
        check("after SDO readback, second, ATT", att_second, loaded(pattern[15:8]));
        check("after SDO readback, second, ERR", err_second, 1'b0);

        // parallel mode
        frame(9'b0, 9);
        expect_first("bad frame before parallel mode", loaded(pattern[7:0]), 1'b1);
        ps = 1'b0;
        for (int i = 0; i < 64; i++) begin
            d = i;
            latch();
            expect_both($sformatf("parallel code %0d", i), loaded(d), 1'b0);
        end
        d = 6'b1_10110;
        shift_bits(8'b000_00001, 8);
        expect_both("SCLK in parallel mode", loaded(6'd63), 1'b0);
        latch();
        expect_both("parallel after SCLK", loaded(6'b1_10110), 1'b0);

        // back to serial, D ignored
        ps = 1'b1;
        d  = 6'b11_1110;
        frame(8'b000_00100, 8);
        expect_first("serial with D set", 6'd4, 1'b0);
    endtask

    initial begin
        #1ms;
        $display("fail: watchdog at %0t ns", $time);
        $fatal(1, "watchdog");
    end

    initial begin
        run_mode(1'b0);
        run_mode(1'b1);
        $display("summary checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, unknown_outputs);
        $finish;
    end

endmodule
