module verta_ctrl (
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       LE,
    input  logic       PS,
    input  logic       MODE6,
    input  logic [5:0] D,
    input  logic       RST_N,
    output logic [5:0] ATT,
    output logic       SDO,
    output logic       ERR
);

    logic [7:0] shift;
    logic [2:0] count;
    logic       full_byte;
    logic       le_toggle;
    logic       le_seen;
    logic       frame_good;
    logic [5:0] state;

    // shift register and frame count
    // LE flips le_toggle, and the first SCLK edge that finds le_seen different starts a new count, so LE never
    // resets SCLK registers. The crossing has no synchroniser, because the serial timing keeps every SCLK rising
    // edge at least half a period away from LE rising, and the SDC times both directions against that half period.
    always_ff @(posedge SCLK or negedge RST_N) begin
        if (!RST_N) begin
            shift     <= '1;
            count     <= '0;
            full_byte <= 1'b0;
            le_seen   <= 1'b0;
        end else begin
            shift <= {shift[6:0], SDI};
            if (le_seen != le_toggle) begin
                le_seen   <= le_toggle;
                count     <= 3'd1;
                full_byte <= 1'b0;
            end else begin
                count <= count + 3'd1;
                if (count == 3'd7)
                    full_byte <= 1'b1;
            end
        end
    end

    // chain output
    // SDO moves on the falling edge, half a period away from the rising edge on which the next element samples it.
    always_ff @(negedge SCLK or negedge RST_N) begin
        if (!RST_N)
            SDO <= 1'b1;
        else
            SDO <= shift[7];
    end

    // frame check
    // A count of zero with full_byte set is 8 or a larger multiple of 8 edges. le_seen equal to le_toggle means
    // at least one SCLK edge came after the last LE.
    assign frame_good = (le_seen == le_toggle) && full_byte && (count == 3'd0);

    // load on LE
    always_ff @(posedge LE or negedge RST_N) begin
        if (!RST_N) begin
            state     <= '1;
            ERR       <= 1'b0;
            le_toggle <= 1'b0;
        end else begin
            le_toggle <= !le_toggle;
            if (!PS) begin
                state <= D;
                ERR <= 1'b0;
            end else if (frame_good) begin
                state <= shift[5:0];
                ERR <= 1'b0;
            end else begin
                ERR <= 1'b1;
            end
        end
    end

    // mode gate
    // Bit 5 is stored in both modes and gated by MODE6 on the way out, so that reset stays a constant and gives 31
    // with the 5-bit core and 63 with the 6-bit one.
    assign ATT = {state[5] & MODE6, state[4:0]};

endmodule
