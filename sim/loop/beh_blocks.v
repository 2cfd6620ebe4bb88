// ------------------------------------------------------------------
// beh_blocks.v : behavioural line, divider and detector
// ------------------------------------------------------------------
`timescale 1ps/1fs

// din  = {line_external, use_external, code[7:0], ref}
// dout = {line_external when use_external else 0, decision, launch, ref8}
module beh_blocks #(
    parameter real INTRINSIC_PS = 369.0,
    parameter real COARSE0_PS   = 123.0,
    parameter real COARSE1_PS   = 250.0,
    parameter real COARSE2_PS   = 497.0,
    parameter real COARSE3_PS   = 1005.0,
    parameter real FINE0_PS     = 7.3,
    parameter real FINE1_PS     = 14.5,
    parameter real FINE2_PS     = 29.0,
    parameter real FINE3_PS     = 56.7,
    parameter real OFFSET_PS    = 0.0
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
    real       cell_ps, delay_ps;

    // line, four cells on one code, with the detector offset on its output
    always @* begin
        cell_ps  = INTRINSIC_PS
                 + (code[4] ? COARSE0_PS : 0.0) + (code[5] ? COARSE1_PS : 0.0)
                 + (code[6] ? COARSE2_PS : 0.0) + (code[7] ? COARSE3_PS : 0.0)
                 + (code[0] ? FINE0_PS : 0.0)   + (code[1] ? FINE1_PS : 0.0)
                 + (code[2] ? FINE2_PS : 0.0)   + (code[3] ? FINE3_PS : 0.0);
        delay_ps = 4.0 * cell_ps + OFFSET_PS;
    end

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

    // The behavioural line's edge stays inside the model. Near lock it falls
    // within a picosecond of the sample edge, and an output edge that comes
    // less than the model's output delay before an input edge makes the
    // d_cosim Verilator shim run the input early and lose reference edges.
    // Only the external line passes out, so every output edge follows an
    // input edge.
    assign dout = {use_external ? line_external : 1'b0, decision, launch, ref8};

endmodule
