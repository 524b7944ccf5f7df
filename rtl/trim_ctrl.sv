// Trim register of one comshift channel.
// A 10-bit shift register clocked by SCLK loads SDI MSB first, the phase code TRIM and then the gain
// code GAIN. While SUPD is high a rising SCLK edge copies the register into both latches instead of
// shifting, so the DACs only ever see complete codes. SDO is retimed on the falling SCLK edge, so the
// next channel in a daisy chain samples a stable bit even when its SCLK arrives late.
`timescale 1ns/1ps

module trim_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       supd,
    input  logic       rst_n,
    output logic [4:0] trim,
    output logic [4:0] gain,
    output logic       sdo
);

    localparam logic [4:0] MidCode = 5'd16;

    logic [9:0] shift_q;

    // shift and update
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= '0;
            trim    <= MidCode;
            gain    <= MidCode;
        end else if (supd) begin
            trim <= shift_q[9:5];
            gain <= shift_q[4:0];
        end else begin
            shift_q <= {shift_q[8:0], sdi};
        end
    end

    // daisy-chain output
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            sdo <= 1'b0;
        end else begin
            sdo <= shift_q[9];
        end
    end

endmodule
