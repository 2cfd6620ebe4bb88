// ------------------------------------------------------------------
// dev_loop.v : joist_logic with behavioural blocks, one model
// ------------------------------------------------------------------
`timescale 1ps/1fs

// din  = {line_external, use_external, ref, wdata[7:0], addr[2:0], we, ack, rst_n, bus_clk}
// dout = {line_out, launch, ref8, decision, logic outputs}
module dev_loop #(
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
    input  logic [17:0] din,
    output logic [32:0] dout
);

    logic [3:0]  blocks;
    logic [16:0] logic_in;
    logic [28:0] logic_out;

    beh_blocks #(
        .INTRINSIC_PS (INTRINSIC_PS),
        .COARSE0_PS   (COARSE0_PS),
        .COARSE1_PS   (COARSE1_PS),
        .COARSE2_PS   (COARSE2_PS),
        .COARSE3_PS   (COARSE3_PS),
        .FINE0_PS     (FINE0_PS),
        .FINE1_PS     (FINE1_PS),
        .FINE2_PS     (FINE2_PS),
        .FINE3_PS     (FINE3_PS),
        .OFFSET_PS    (OFFSET_PS)
    ) line_and_detector (
        .din  ({din[17], din[16], logic_out[7:0], din[15]}),
        .dout (blocks)
    );

    // ref8 and decision come from the behavioural detector
    assign logic_in = {din[14:2], blocks[2], din[1:0], blocks[0]};

    joist_logic logic_top (
        .din  (logic_in),
        .dout (logic_out)
    );

    assign dout = {blocks[3], blocks[1], blocks[0], blocks[2], logic_out};

endmodule
