// ------------------------------------------------------------------
// joist_reset_tb.sv : unknown outputs after reset
// ------------------------------------------------------------------

`timescale 1ps/1ps

module joist_reset_tb;

    logic        ref8 = 1'b0, bus_clk = 1'b0, rst_n;
    logic        decision = 1'b0, phyupd_ack = 1'b0, bus_we = 1'b0;
    logic [2:0]  bus_addr = 3'd0;
    logic [7:0]  bus_wdata = 8'd0;
    logic [28:0] dout;
    logic [28:0] unknown = '0;
    logic        clocks_on = 1'b0;

    joist_logic dut (
        .din  ({bus_wdata, bus_addr, bus_we, phyupd_ack, decision, rst_n, bus_clk, ref8}),
        .dout (dout)
    );

    // ------------------------------------------------------------ clocks

    always #10000 if (clocks_on) ref8    = ~ref8;
    always #10000 if (clocks_on) bus_clk = ~bus_clk;

    // ------------------------------------------------------------ checks

    // Each output bit counts once, whichever check finds it unknown.
    task automatic check(input string when);
        for (int i = 0; i < 29; i++)
            if (dout[i] === 1'bx || dout[i] === 1'bz) begin
                if (!unknown[i]) $display("unknown output bit %0d %s", i, when);
                unknown[i] = 1'b1;
            end
    endtask

    initial begin
        // reset alone, before any clock edge
        #100;
        rst_n = 1'b0;
        #900;
        check("with reset held and no clock");

        // reset held with both clocks running
        clocks_on = 1'b1;
        #200000;
        check("with reset held and clocks running");

        // released between edges, then running
        #3000;
        rst_n = 1'b1;
        #400000;
        check("after reset release");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
