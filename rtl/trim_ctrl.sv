// Trim register of one comshift channel.
// A 5-bit shift register clocked by SCLK loads SDI, MSB first. While SUPD is high a rising SCLK edge copies
// the register into the TRIM latch instead of shifting, so the DAC only ever sees a complete code.
// SDO is retimed on the falling SCLK edge, so the next channel in a daisy chain samples a stable bit
// even when its SCLK arrives later than ours. RST_N sets TRIM to the middle code and clears the rest.
`timescale 1ns/1ps

module trim_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       supd,
    input  logic       rst_n,
    output logic [4:0] trim,
    output logic       sdo
);

    localparam logic [4:0] MidCode = 5'd16;

    logic [4:0] shift_q;

    // shift and update
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= '0;
            trim    <= MidCode;
        end else if (supd) begin
            trim <= shift_q;
        end else begin
            shift_q <= {shift_q[3:0], sdi};
        end
    end

    // daisy-chain output
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            sdo <= 1'b0;
        end else begin
            sdo <= shift_q[4];
        end
    end

endmodule
