// ------------------------------------------------------------------
// standins.v : joist_logic with line and divider stand-ins
// ------------------------------------------------------------------
`timescale 1ps/1fs

// din  = {launch, ref, wdata[7:0], addr[2:0], we, ack, decision, rst_n, bus_clk, ref8}
// dout = {line_out, ref8 of the divider, logic outputs}
module standins #(
    parameter real INTRINSIC_PS = 369.0,
    parameter real COARSE0_PS   = 123.0,
    parameter real COARSE1_PS   = 250.0,
    parameter real COARSE2_PS   = 497.0,
    parameter real COARSE3_PS   = 1005.0,
    parameter real FINE0_PS     = 7.3,
    parameter real FINE1_PS     = 14.5,
    parameter real FINE2_PS     = 29.0,
    parameter real FINE3_PS     = 56.7,
    parameter real END_PS       = 0.0,
    parameter real LINE_LEAD_PS = 0.0,
    parameter real REF8_LEAD_PS = 0.0,
    parameter real REF8_PS      = 600.0
) (
    input  logic [18:0] din,
    output logic [30:0] dout
);

    wire       launch    = din[18];
    wire       ref_clock = din[17];
    wire [7:0] code;

    logic [28:0] logic_out;
    assign code = logic_out[7:0];

    joist_logic logic_top (
        .din  (din[16:0]),
        .dout (logic_out)
    );

    // ---------------------------------------------------------------- line
    // Four cells on one code and the ends of the line in place. The
    // output bridge's half ramp and the bridge delays are taken off, so the
    // line's 50 % crossing falls where the block runs put it.
    real cell_ps, line_ps;
    reg  line_out = 1'b0;

    always @* begin
        cell_ps = INTRINSIC_PS
                + (code[4] ? COARSE0_PS : 0.0) + (code[5] ? COARSE1_PS : 0.0)
                + (code[6] ? COARSE2_PS : 0.0) + (code[7] ? COARSE3_PS : 0.0)
                + (code[0] ? FINE0_PS : 0.0)   + (code[1] ? FINE1_PS : 0.0)
                + (code[2] ? FINE2_PS : 0.0)   + (code[3] ? FINE3_PS : 0.0);
        line_ps = 4.0 * cell_ps + END_PS - LINE_LEAD_PS;
    end

    always @(posedge launch) line_out <= #(line_ps) 1'b1;
    always @(negedge launch) line_out <= #(line_ps) 1'b0;

    // ---------------------------------------------------------------- divider
    reg [2:0] count = 3'd0;
    reg       ref8  = 1'b0;
    wire      high  = count[2];

    always @(posedge ref_clock) count <= count + 3'd1;

    always @(posedge high) ref8 <= #(REF8_PS - REF8_LEAD_PS) 1'b1;
    always @(negedge high) ref8 <= #(REF8_PS - REF8_LEAD_PS) 1'b0;

    assign dout = {line_out, ref8, logic_out};

endmodule
