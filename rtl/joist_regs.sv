// ------------------------------------------------------------------
// joist_regs.sv : registers and reference watchdog, bus domain
// ------------------------------------------------------------------

module joist_regs (
    input  logic       bus_clk,
    input  logic       rst_n,

    // register port
    input  logic [2:0] bus_addr,
    input  logic [7:0] bus_wdata,
    input  logic       bus_we,
    output logic [7:0] bus_rdata,

    // watchdog
    input  logic [2:0] activity,
    output logic       freeze,
    output logic [2:0] freeze_activity,
    output logic       ref_lost,

    // command snapshot to the ref8 domain
    output logic       command_req,
    output logic       command_relock,
    output logic       command_override,
    output logic [7:0] command_code,
    input  logic       command_ack,

    // readback snapshot from the ref8 domain
    output logic       readback_req,
    input  logic       readback_ack,
    input  logic [7:0] readback_code,
    input  logic [7:0] readback_slave,

    // status from the ref8 domain
    input  logic       lock,
    input  logic       range_low,
    input  logic       range_high,
    input  logic       override_active
);

    localparam logic [2:0] ADDR_STATUS   = 3'd0;
    localparam logic [2:0] ADDR_CODE     = 3'd1;
    localparam logic [2:0] ADDR_SLAVE    = 3'd2;
    localparam logic [2:0] ADDR_OVERRIDE = 3'd3;
    localparam logic [2:0] ADDR_CONTROL  = 3'd4;

    localparam logic [2:0] QUIET_LIMIT   = 3'd4;

    // ------------------------------------------------------------ reset synchroniser

    logic reset_meta, reset_sync;

    always_ff @(posedge bus_clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // ------------------------------------------------------------ synchronisers

    logic [2:0] activity_meta, activity_sync;
    logic [3:0] status_meta, status_sync;
    logic [1:0] command_ack_sync, readback_ack_sync;

    always_ff @(posedge bus_clk or negedge reset_sync)
        if (!reset_sync) begin
            activity_meta     <= 3'd0;
            activity_sync     <= 3'd0;
            status_meta       <= 4'd0;
            status_sync       <= 4'd0;
            command_ack_sync  <= 2'b00;
            readback_ack_sync <= 2'b00;
        end else begin
            activity_meta     <= activity;
            activity_sync     <= activity_meta;
            status_meta       <= {override_active, range_high, range_low, lock};
            status_sync       <= status_meta;
            command_ack_sync  <= {command_ack_sync[0], command_ack};
            readback_ack_sync <= {readback_ack_sync[0], readback_ack};
        end

    // ------------------------------------------------------------ watchdog

    // Armed by the first change of the count after reset, so a slow first
    // ref8 edge is not taken for a loss.
    logic [2:0] activity_seen;
    logic [2:0] quiet_cycles;
    logic       armed;

    // The value sent with the freeze is the last one seen, which has been
    // steady for four cycles when the pulse rises, so the compare in the
    // ref8 domain cannot glitch on it.
    assign freeze_activity = activity_seen;

    always_ff @(posedge bus_clk or negedge reset_sync)
        if (!reset_sync) begin
            activity_seen   <= 3'd0;
            quiet_cycles    <= 3'd0;
            armed           <= 1'b0;
            ref_lost        <= 1'b0;
            freeze          <= 1'b0;
        end else begin
            activity_seen <= activity_sync;
            freeze        <= 1'b0;

            if (activity_sync != activity_seen) begin
                quiet_cycles <= 3'd0;
                armed        <= 1'b1;
                ref_lost     <= 1'b0;
            end else if (armed && !ref_lost) begin
                quiet_cycles <= quiet_cycles + 3'd1;
                if (quiet_cycles + 3'd1 == QUIET_LIMIT) begin
                    ref_lost <= 1'b1;
                    freeze   <= 1'b1;
                end
            end
        end

    // ------------------------------------------------------------ readback snapshot

    // A new request goes out as soon as the last one is answered, so the
    // readback registers trail the ref8 domain by one round trip.
    logic [7:0] code_held, slave_held;

    always_ff @(posedge bus_clk or negedge reset_sync)
        if (!reset_sync) begin
            readback_req <= 1'b0;
            code_held    <= 8'h80;
            slave_held   <= 8'h80;
        end else if (readback_ack_sync[1] == readback_req) begin
            readback_req <= !readback_req;
            code_held    <= readback_code;
            slave_held   <= readback_slave;
        end

    // ------------------------------------------------------------ override and relock

    logic [7:0] override_code;
    logic       override_enable;
    logic       command_pending, relock_pending;
    logic       write_override, write_control;

    assign write_override = bus_we && bus_addr == ADDR_OVERRIDE;
    assign write_control  = bus_we && bus_addr == ADDR_CONTROL;

    // A write during a transfer stays pending and goes out as a new snapshot
    // once the ref8 domain has answered.
    always_ff @(posedge bus_clk or negedge reset_sync)
        if (!reset_sync) begin
            override_code    <= 8'h80;
            override_enable  <= 1'b0;
            command_pending  <= 1'b0;
            relock_pending   <= 1'b0;
            command_req      <= 1'b0;
            command_relock   <= 1'b0;
            command_override <= 1'b0;
            command_code     <= 8'h80;
        end else begin
            if (command_pending && command_ack_sync[1] == command_req) begin
                command_req      <= !command_req;
                command_relock   <= relock_pending;
                command_override <= override_enable;
                command_code     <= override_code;
                command_pending  <= 1'b0;
                relock_pending   <= 1'b0;
            end

            if (write_override) begin
                override_code   <= bus_wdata;
                command_pending <= 1'b1;
            end

            if (write_control) begin
                override_enable <= bus_wdata[0];
                command_pending <= 1'b1;
                if (bus_wdata[1]) relock_pending <= 1'b1;
            end
        end

    // ------------------------------------------------------------ read port

    always_ff @(posedge bus_clk or negedge reset_sync)
        if (!reset_sync) bus_rdata <= 8'h00;
        else case (bus_addr)
            ADDR_STATUS:   bus_rdata <= {3'b000, status_sync[3], ref_lost, status_sync[2:0]};
            ADDR_CODE:     bus_rdata <= code_held;
            ADDR_SLAVE:    bus_rdata <= slave_held;
            ADDR_OVERRIDE: bus_rdata <= override_code;
            ADDR_CONTROL:  bus_rdata <= {7'b0000000, override_enable};
            default:       bus_rdata <= 8'h00;
        endcase

endmodule
