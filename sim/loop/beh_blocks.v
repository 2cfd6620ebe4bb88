// ------------------------------------------------------------------
// beh_blocks.v : behavioural line, divider and detector
// ------------------------------------------------------------------
`timescale 1ps/1ps

// din  = {line_external, use_external, code[7:0], ref}
// dout = {line_out, decision, launch, ref8}
module beh_blocks #(
    parameter integer INTRINSIC_PS = 230,
    parameter integer COARSE_PS    = 95,
    parameter integer FINE_PS      = 6,
    parameter integer OFFSET_PS    = 0
) (
    input  [10:0] din,
    output [3:0]  dout
);

    wire       ref_clock     = din[0];
    wire [7:0] code          = din[8:1];
    wire       use_external  = din[9];
    wire       line_external = din[10];

    reg  [2:0] count    = 3'd0;
    reg        ref8     = 1'b0;
    reg        launch   = 1'b0;
    reg        decision = 1'b0;
    reg        latch    = 1'b0;
    reg  [1:0] phase    = 2'd0;
    reg        line_beh = 1'b0;
    integer    delay_ps;

    // line, four cells on one code
    always @* delay_ps = 4 * (INTRINSIC_PS + COARSE_PS * code[7:4] + FINE_PS * code[3:0]) + OFFSET_PS;

    always @(posedge launch) line_beh <= #(delay_ps) 1'b1;
    always @(negedge launch) line_beh <= #(delay_ps) 1'b0;

    wire line_out = use_external ? line_external : line_beh;

    // divide by eight
    always @(posedge ref_clock) begin
        count <= count + 3'd1;
        ref8  <= (count + 3'd1) >= 3'd4;
    end

    // launch at the first edge that sees ref8 high, sample one edge later,
    // launch low one edge after that
    always @(posedge ref_clock) begin
        case (phase)
            2'd0:    if (ref8 && count == 3'd4) begin launch <= 1'b1; phase <= 2'd1; end
            2'd1:    begin decision <= latch; phase <= 2'd2; end
            2'd2:    begin launch <= 1'b0; phase <= 2'd3; end
            default: if (!ref8) phase <= 2'd0;
        endcase
    end

    always @(posedge line_out or negedge launch)
        if (!launch) latch <= 1'b0;
        else         latch <= 1'b1;

    assign dout = {line_out, decision, launch, ref8};

endmodule
