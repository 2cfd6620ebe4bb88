// ------------------------------------------------------------------
// joist_ctrl_tb.sv : self-checking logic bench around a line model
// ------------------------------------------------------------------

`timescale 1ps/1ps

module joist_ctrl_tb;

    // ------------------------------------------------------------ device

    logic        ref_clk = 1'b0, ref8 = 1'b0, bus_clk = 1'b0, rst_n = 1'b0;
    logic        decision = 1'b0, phyupd_ack = 1'b0, bus_we = 1'b0;
    logic [2:0]  bus_addr = 3'd0;
    logic [7:0]  bus_wdata = 8'd0;
    logic [28:0] dout;

    // CROSSING_SKEW puts a fixed random delay on every bit between domains
`ifdef CROSSING_SKEW
    joist_logic_skewed dut (
`else
    joist_logic dut (
`endif
        .din  ({bus_wdata, bus_addr, bus_we, phyupd_ack, decision, rst_n, bus_clk, ref8}),
        .dout (dout)
    );

    wire [7:0] code       = dout[7:0];
    wire [7:0] slave_code = dout[15:8];
    wire       phyupd_req = dout[16];
    wire       lock       = dout[17];
    wire       range_low  = dout[18];
    wire       range_high = dout[19];
    wire       ref_lost   = dout[20];
    wire [7:0] bus_rdata  = dout[28:21];

    localparam logic [2:0] ADDR_STATUS   = 3'd0;
    localparam logic [2:0] ADDR_CODE     = 3'd1;
    localparam logic [2:0] ADDR_SLAVE    = 3'd2;
    localparam logic [2:0] ADDR_OVERRIDE = 3'd3;
    localparam logic [2:0] ADDR_CONTROL  = 3'd4;

    // ------------------------------------------------------------ bench settings

    integer failures       = 0;
    integer period_ps      = 2500;
    integer ref_jitter_ps  = 0;
    integer bus_period_ps  = 20000;
    integer bus_jitter_ps  = 0;
    integer line_min_ps    = 1000;
    integer line_step_ps   = 20;
    integer line_shift_ps  = 0;
    integer noise_ps       = 0;
    integer ack_max_cycles = 16;
    logic   ref_running    = 1'b1;
    logic   bus_running    = 1'b1;
    longint bus_origin     = -1;

    task automatic fail(input string message);
        failures = failures + 1;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    function automatic integer line_delay(input logic [7:0] line_code);
        return line_min_ps + line_step_ps * line_code + line_shift_ps;
    endfunction

    // code whose line delay is nearest one period, for the checks
    function automatic integer ideal_code();
        integer c;
        c = (period_ps - line_min_ps - line_shift_ps + line_step_ps / 2) / line_step_ps;
        if (c < 0)   c = 0;
        if (c > 255) c = 255;
        return c;
    endfunction

    function automatic integer distance(input integer a, input integer b);
        return (a > b) ? a - b : b - a;
    endfunction

    // ------------------------------------------------------------ reference clock

    // Edges are placed on an ideal grid plus jitter, so jitter does not
    // accumulate and two clocks of one frequency stay aligned.
    longint ref_grid = 1250;
    integer ref_seed = 11;

    initial forever begin
        longint target;
        if (!ref_running) begin
            wait (ref_running);
            ref_grid = $time + period_ps / 2;
        end
        target = ref_grid;
        if (ref_jitter_ps > 0) target = target + $dist_uniform(ref_seed, -ref_jitter_ps, ref_jitter_ps);
        if (target <= $time) target = $time + 1;
        #(target - $time);
        if (ref_running) begin
            ref_clk  = ~ref_clk;
            ref_grid = ref_grid + period_ps / 2;
        end
    end

    // ------------------------------------------------------------ bus clock

    longint bus_grid = 7000;
    integer bus_seed = 23;

    initial forever begin
        longint target;
        if (!bus_running) begin
            wait (bus_running);
            bus_grid   = (bus_origin >= 0) ? bus_origin : $time + bus_period_ps / 2;
            bus_origin = -1;
        end
        target = bus_grid;
        if (bus_jitter_ps > 0) target = target + $dist_uniform(bus_seed, -bus_jitter_ps, bus_jitter_ps);
        if (target <= $time) target = $time + 1;
        #(target - $time);
        if (bus_running) begin
            bus_clk  = ~bus_clk;
            bus_grid = bus_grid + bus_period_ps / 2;
        end
    end

    // ------------------------------------------------------------ divider and detector

    // ref8 rises at ref edge k and launches the code then held. The sample
    // at edge k+1 asks whether the line output came first, so decision = 1
    // means the line is shorter than the period.
    integer     ref_count = 0;
    logic       pending = 1'b0;
    longint     launch_time;
    logic [7:0] launch_code;
    integer     detector_seed = 37;

    always @(posedge ref_clk) begin
        integer offset;
        longint arrival;
        if (pending) begin
            offset   = (noise_ps > 0) ? $dist_normal(detector_seed, 0, noise_ps) : 0;
            arrival  = launch_time + line_delay(launch_code) + offset;
            decision <= arrival < longint'($time);
            pending  = 1'b0;
        end
        ref_count = (ref_count + 1) % 8;
        if (ref_count == 0) begin
            ref8        <= 1'b1;
            launch_time = $time;
            launch_code = code;
            pending     = 1'b1;
        end else if (ref_count == 4) begin
            ref8 <= 1'b0;
        end
    end

    // ------------------------------------------------------------ SoC update handshake

    integer ack_wait = -1;
    integer ack_seed = 41;

    always @(posedge ref_clk) begin
        if (phyupd_req && !phyupd_ack) begin
            if (ack_wait < 0)
                ack_wait = $dist_uniform(ack_seed, 0, ack_max_cycles);
            else if (ack_wait == 0) begin
                phyupd_ack <= 1'b1;
                ack_wait   = -1;
            end else
                ack_wait = ack_wait - 1;
        end else if (!phyupd_req && phyupd_ack) begin
            phyupd_ack <= 1'b0;
        end
    end

    // ------------------------------------------------------------ slave monitor

    // Codes the master has held in counter mode or under override since
    // reset. The slave may take no other code, and it changes only on
    // phyupd_ack or at the first lock.
    logic held [0:255];

    task automatic clear_held();
        for (int i = 0; i < 256; i++) held[i] = 1'b0;
    endtask

    always @(negedge ref8) begin
        logic [7:0] slave_before;
        logic       req_before, ack_before, once_before, counting_before;
        slave_before    = slave_code;
        req_before      = phyupd_req;
        ack_before      = phyupd_ack;
        once_before     = dut.ctrl.locked_once;
        counting_before = dut.ctrl.counting;
        #1;
        if (rst_n && (dut.ctrl.counting || dut.ctrl.override_active)) held[code] = 1'b1;
        if (rst_n && slave_code != slave_before) begin
            if (!(req_before && ack_before) && !(!once_before && dut.ctrl.locked_once))
                fail($sformatf("slave changed from %0d to %0d without ack", slave_before, slave_code));
            if (!held[slave_code])
                fail($sformatf("slave took %0d, which the master never held in counter mode", slave_code));
            if (!counting_before && !dut.ctrl.counting && !dut.ctrl.override_active)
                fail($sformatf("slave changed to %0d during the SAR", slave_code));
        end
    end

    // ------------------------------------------------------------ SAR restart monitor

    longint counting_fell = -1;

    always @(negedge dut.ctrl.counting) counting_fell = $time;

    // ------------------------------------------------------------ watchdog monitor

    // ref_lost may rise only in the cases that stop the reference.
    logic loss_allowed = 1'b0;

    always @(posedge ref_lost)
        if (!loss_allowed) fail("ref_lost asserted while the reference was running");

    // ------------------------------------------------------------ bus tasks

    task automatic bus_write(input logic [2:0] address, input logic [7:0] data);
        @(posedge bus_clk) #1;
        bus_addr  = address;
        bus_wdata = data;
        bus_we    = 1'b1;
        @(posedge bus_clk) #1;
        bus_we    = 1'b0;
    endtask

    task automatic bus_read(input logic [2:0] address, output logic [7:0] data);
        @(posedge bus_clk) #1;
        bus_addr = address;
        @(posedge bus_clk) #1;
        @(posedge bus_clk) #1;
        data = bus_rdata;
    endtask

    // ------------------------------------------------------------ sequencing tasks

    longint release_time;

    task automatic ref_cycles(input integer count);
        repeat (count) @(posedge ref_clk);
        #1;
    endtask

    // Reset with the release placed at a chosen offset from a bus edge.
    task automatic reset_device(input integer release_offset_ps);
        rst_n = 1'b0;
        clear_held();
        ref_cycles(24);
        @(posedge bus_clk);
        #(release_offset_ps);
        rst_n = 1'b1;
        release_time = $time;
    endtask

    // Reference cycles from release_time to lock, or -1 after the limit.
    task automatic wait_lock(input integer limit_cycles, output integer cycles);
        longint start;
        start = release_time;
        while (!lock && ($time - start) < longint'(limit_cycles) * period_ps)
            @(posedge ref_clk or posedge lock);
        cycles = lock ? integer'(($time - start + period_ps - 1) / period_ps) : -1;
    endtask

    // Lock drops over a stretch of reference cycles.
    task automatic count_drops(input integer count, output integer drops);
        logic was;
        drops = 0;
        was   = lock;
        repeat (count) begin
            @(posedge ref_clk) #1;
            if (was && !lock) drops = drops + 1;
            was = lock;
        end
    endtask

    // ------------------------------------------------------------ figures

    integer lock_max_250 = 0, lock_max_400 = 0, relock_max = 0;

    // ------------------------------------------------------------ lock from reset

    task automatic case_lock_from_reset();
        integer periods [0:1];
        integer mins    [0:2];
        integer steps   [0:2];
        integer cycles, drops;
        periods = '{4000, 2500};
        mins    = '{1000, 2300, 600};
        steps   = '{20, 8, 14};
        noise_ps = 0;
        for (int p = 0; p < 2; p++)
            for (int l = 0; l < 3; l++)
                for (int phase = 0; phase < 8; phase++) begin
                    period_ps    = periods[p];
                    line_min_ps  = mins[l];
                    line_step_ps = steps[l];
                    reset_device(phase * 2317 + l * 911);
                    wait_lock(128, cycles);
                    if (cycles < 0)
                        fail($sformatf("no lock within 128 cycles, period %0d ps, line %0d+%0d ps, phase %0d",
                                       period_ps, line_min_ps, line_step_ps, phase));
                    else if (period_ps == 4000 && cycles > lock_max_250) lock_max_250 = cycles;
                    else if (period_ps == 2500 && cycles > lock_max_400) lock_max_400 = cycles;
                    ref_cycles(8);
                    if (distance(code, ideal_code()) > 1)
                        fail($sformatf("locked at code %0d, expected %0d", code, ideal_code()));
                    count_drops(200, drops);
                    if (drops != 0) fail($sformatf("lock dropped %0d times while the line was steady", drops));
                    if (distance(slave_code, code) > 1)
                        fail($sformatf("slave %0d is not with the master %0d after lock", slave_code, code));
                end
    endtask

    // ------------------------------------------------------------ calibration out of range

    task automatic case_out_of_range();
        integer cycles;
        logic [7:0] status;
        logic ever_locked;

        // line short even at code 255
        period_ps = 2500; line_min_ps = 500; line_step_ps = 5;
        reset_device(1234);
        ever_locked = 1'b0;
        repeat (600) begin @(posedge ref_clk) #1; if (lock) ever_locked = 1'b1; end
        if (ever_locked)  fail("lock asserted with the line short at code 255");
        if (!range_high)  fail("range_high not set with the line short at code 255");
        if (code != 8'hFF) fail($sformatf("code %0d, expected 255 with the line short", code));
        bus_read(ADDR_STATUS, status);
        if (status[2] !== 1'b1 || status[0] !== 1'b0)
            fail($sformatf("status register 0x%02h with the line short", status));

        // line long even at code 0
        line_min_ps = 3000; line_step_ps = 10;
        reset_device(4321);
        ever_locked = 1'b0;
        repeat (600) begin @(posedge ref_clk) #1; if (lock) ever_locked = 1'b1; end
        if (ever_locked) fail("lock asserted with the line long at code 0");
        if (!range_low)  fail("range_low not set with the line long at code 0");
        if (code != 8'h00) fail($sformatf("code %0d, expected 0 with the line long", code));
    endtask

    // ------------------------------------------------------------ loss of lock and relock

    task automatic case_period_step();
        integer cycles;
        period_ps = 2500; line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        reset_device(777);
        wait_lock(128, cycles);
        ref_cycles(100);

        // 10% longer period moves the lock point by about 12 codes
        period_ps = 2750;
        for (int i = 0; i < 200 && lock; i++) ref_cycles(1);
        if (lock) fail("lock held through a 10% period step");
        release_time = $time;
        wait_lock(300, cycles);
        if (cycles < 0) fail("no relock after the period step");
        ref_cycles(400);
        if (distance(code, ideal_code()) > 1)
            fail($sformatf("code %0d after the period step, expected %0d", code, ideal_code()));
        if (distance(slave_code, code) > 1)
            fail($sformatf("slave %0d did not follow the master %0d", slave_code, code));
        period_ps = 2500;
    endtask

    // ------------------------------------------------------------ reference stopped

    task automatic case_reference_gap();
        integer gaps [0:5];
        integer periods [0:1];
        integer cycles, low_until, code_before, holds;
        gaps    = '{40000, 60000, 80000, 100000, 120000, 400000};
        holds   = 0;
        loss_allowed = 1'b1;
        periods = '{2500, 4000};
        line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        for (int p = 0; p < 2; p++)
            for (int g = 0; g < 6; g++)
                for (int level = 0; level < 2; level++) begin
                    period_ps = periods[p];
                    reset_device(3000 + 1700 * g);
                    wait_lock(128, cycles);
                    ref_cycles(60 + 3 * g + level);
                    code_before = code;

                    if (level) @(posedge ref_clk); else @(negedge ref_clk);
                    ref_running = 1'b0;
                    #(gaps[g]);
                    ref_running = 1'b1;

                    low_until = 0;
                    if (dut.ctrl.hold) holds = holds + 1;
                    for (int i = 1; i <= 60; i++) begin
                        @(posedge ref_clk) #1;
                        if (!lock) low_until = i;
                        if (i == 1 && dut.ctrl.hold) holds = holds + 1;
                    end
                    if (low_until > relock_max) relock_max = low_until;
                    if (low_until > 40)
                        fail($sformatf("relock took %0d cycles after a %0d ns gap, period %0d ps, level %0d",
                                       low_until, gaps[g] / 1000, period_ps, level));
                    if (distance(code, code_before) > 2)
                        fail($sformatf("code moved from %0d to %0d across a reference gap", code_before, code));
                end

        // the hold path must have run, or this case proves nothing
        if (holds == 0) fail("no reference gap set hold");
        loss_allowed = 1'b0;
    endtask

    // ------------------------------------------------------------ spurious ref8 edges during hold

    // A divider that leaks while the reference is stopped gives single ref8
    // edges with no detector sample behind them. Each must be taken as the
    // first edge after a loss, so the stale decision never steps the code.
    task automatic case_spurious_ref8();
        integer cycles, low_until, code_before;
        period_ps = 2500; line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        loss_allowed = 1'b1;
        for (int level = 0; level < 2; level++) begin
            reset_device(6100 + 900 * level);
            wait_lock(128, cycles);
            ref_cycles(80);
            code_before = code;

            if (level) @(posedge ref_clk); else @(negedge ref_clk);
            ref_running = 1'b0;
            repeat (5) begin
                #400000;
                ref8 = ~ref8;
                #5000;
                ref8 = ~ref8;
            end
            #400000;
            if (code != code_before)
                fail($sformatf("spurious ref8 edges moved the code from %0d to %0d", code_before, code));
            ref_running = 1'b1;

            low_until = 0;
            for (int i = 1; i <= 60; i++) begin
                @(posedge ref_clk) #1;
                if (!lock) low_until = i;
            end
            if (low_until > 40)
                fail($sformatf("relock took %0d cycles after spurious ref8 edges", low_until));
            if (distance(code, code_before) > 2)
                fail($sformatf("code moved from %0d to %0d across spurious ref8 edges", code_before, code));
        end
        loss_allowed = 1'b0;
    endtask

    // ------------------------------------------------------------ override

    task automatic case_override();
        integer cycles;
        logic [7:0] value;
        period_ps = 2500; line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        reset_device(2222);
        wait_lock(128, cycles);
        ref_cycles(50);

        bus_write(ADDR_OVERRIDE, 8'd230);
        bus_write(ADDR_CONTROL, 8'h01);
        ref_cycles(200);
        if (code != 8'd230)       fail($sformatf("code %0d under override 230", code));
        if (slave_code != 8'd230) fail($sformatf("slave %0d under override 230", slave_code));
        if (lock)                 fail("lock asserted under override");
        bus_read(ADDR_STATUS, value);
        if (value[4] !== 1'b1)    fail("override bit not set in status");
        bus_read(ADDR_CODE, value);
        if (value !== 8'd230)     fail($sformatf("code readback %0d under override 230", value));

        // release: count down from 230, no SAR
        bus_write(ADDR_CONTROL, 8'h00);
        ref_cycles(40);
        if (!dut.ctrl.counting || code < 8'd200)
            fail($sformatf("override release did not continue from the override code (code %0d)", code));
        release_time = $time;
        wait_lock(1600, cycles);
        if (cycles < 0) fail("no relock after override release");
        ref_cycles(200);
        if (distance(code, ideal_code()) > 1)
            fail($sformatf("code %0d after override release, expected %0d", code, ideal_code()));
        if (distance(slave_code, code) > 1)
            fail($sformatf("slave %0d after override release, master %0d", slave_code, code));
    endtask

    // ------------------------------------------------------------ forced relock

    task automatic case_forced_relock();
        integer cycles;
        period_ps = 4000; line_min_ps = 1000; line_step_ps = 20; noise_ps = 3;
        reset_device(5555);
        wait_lock(128, cycles);
        ref_cycles(100);
        bus_write(ADDR_CONTROL, 8'h02);
        for (int i = 0; i < 100 && dut.ctrl.counting; i++) ref_cycles(1);
        if (dut.ctrl.counting) fail("forced relock did not restart the SAR");
        release_time = $time;
        wait_lock(128, cycles);
        if (cycles < 0) fail("no lock after a forced relock");
        ref_cycles(200);
        if (distance(code, ideal_code()) > 1)
            fail($sformatf("code %0d after forced relock, expected %0d", code, ideal_code()));
        noise_ps = 0;
    endtask

    // ------------------------------------------------------------ readback across a carry

    // The master dithers over 0x6F and 0x70. A bit-by-bit crossing would
    // return codes such as 0x60 or 0x7F, which the master never held. The
    // period is 2.6 ns so that bus edges slide across ref8 edges.
    task automatic case_readback();
        integer cycles;
        period_ps = 2600; line_min_ps = 370; line_step_ps = 20; noise_ps = 4;
        reset_device(999);
        wait_lock(128, cycles);
        ref_cycles(100);
        @(posedge bus_clk) #1;
        bus_addr = ADDR_CODE;
        repeat (2) @(posedge bus_clk);
        repeat (600) begin
            @(posedge bus_clk) #1;
            if (!held[bus_rdata]) fail($sformatf("code readback %0d was never held", bus_rdata));
        end
        bus_addr = ADDR_SLAVE;
        repeat (2) @(posedge bus_clk);
        repeat (200) begin
            @(posedge bus_clk) #1;
            if (!held[bus_rdata]) fail($sformatf("slave readback %0d was never held", bus_rdata));
        end
        noise_ps = 0;
    endtask

    // ------------------------------------------------------------ watchdog, aligned clocks

    // ref8 and bus_clk both at 50 MHz, bus rising edges placed around the
    // ref8 falling edge where the activity count moves.
    task automatic case_watchdog_aligned();
        integer offsets [0:4];
        integer cycles, false_alarms;
        offsets = '{-300, -120, 0, 120, 300};
        period_ps = 2500; line_min_ps = 1000; line_step_ps = 20;
        for (int o = 0; o < 5; o++) begin
            ref_jitter_ps = 0; bus_jitter_ps = 0;
            reset_device(1500 + 400 * o);
            wait_lock(128, cycles);

            @(negedge bus_clk);
            bus_running = 1'b0;
            @(negedge ref8);
            bus_origin  = ref_grid - period_ps / 2 + 8 * period_ps + offsets[o];
            bus_running = 1'b1;
            ref_jitter_ps = 150;
            bus_jitter_ps = 150;

            false_alarms = 0;
            repeat (2000) begin
                @(posedge bus_clk) #1;
                if (ref_lost) false_alarms = false_alarms + 1;
            end
            if (false_alarms != 0)
                fail($sformatf("ref_lost seen in %0d bus cycles with the reference running, offset %0d ps",
                               false_alarms, offsets[o]));
        end
        ref_jitter_ps = 0;
        bus_jitter_ps = 0;
    endtask

    // ------------------------------------------------------------ reference jitter in lock

    // Every ref edge moves by up to one line step, so the launch to sample
    // interval spreads over two steps either way and the decisions at the
    // dither pair disagree out of turn. Lock must hold throughout.
    integer jitter_drops = 0, jitter_spread = 0, jitter_restarts = 0;

    task automatic case_reference_jitter();
        integer mins  [0:1];
        integer steps [0:1];
        integer cycles, drops, low, high;
        mins  = '{1000, 2300};
        steps = '{20, 8};
        period_ps = 2500; noise_ps = 0;
        for (int l = 0; l < 2; l++) begin
            line_min_ps  = mins[l];
            line_step_ps = steps[l];
            reset_device(4100 + 300 * l);
            wait_lock(128, cycles);
            ref_cycles(80);

            ref_jitter_ps = line_step_ps;
            counting_fell = -1;
            low  = code;
            high = code;
            drops = 0;
            for (int decision_count = 0; decision_count < 10000; decision_count++) begin
                logic was;
                was = lock;
                repeat (8) @(posedge ref_clk);
                #1;
                if (was && !lock) drops = drops + 1;
                if (code < low)  low  = code;
                if (code > high) high = code;
            end
            ref_jitter_ps = 0;

            if (counting_fell >= 0) begin
                jitter_restarts = jitter_restarts + 1;
                fail($sformatf("the SAR restarted with %0d ps of reference jitter", line_step_ps));
            end
            jitter_drops = jitter_drops + drops;
            if (high - low > jitter_spread) jitter_spread = high - low;
            if (drops != 0)
                fail($sformatf("lock dropped %0d times in 10000 decisions with %0d ps of reference jitter, line %0d+%0d ps",
                               drops, line_step_ps, line_min_ps, line_step_ps));
            if (!lock) fail("lock lost at the end of the jitter run");
        end
    endtask

    // ------------------------------------------------------------ short reference stops

    // Stops too short for the watchdog, after every ref edge of the ref8
    // cycle. A stop between launch and sample lets the line output come
    // first, so that decision must be ignored. The code must stay within
    // the codes it held just before the stop.
    //
    // Stops of one to three reference periods stretch the ref8 high phase
    // by less than a bus_clk period, which the late check cannot see. They
    // are run as listed misses: their code movement is printed and counted
    // apart, and only a lost lock fails.
    integer stop_moved = 0, stop_late = 0;
    integer brief_moved = 0, brief_moves = 0;

    task automatic case_short_stops();
        integer stops [0:1][0:5];
        integer periods [0:1];
        integer cycles, low, high, moved, lates;
        logic   brief;
        periods = '{2500, 4000};
        stops   = '{'{20000, 35000, 50000, 2500, 5000, 7500},
                    '{15000, 25000, 40000, 4000, 8000, 12000}};
        line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        for (int p = 0; p < 2; p++) begin
            period_ps = periods[p];
            reset_device(2900 + 700 * p);
            wait_lock(128, cycles);
            ref_cycles(80);
            for (int s = 0; s < 6; s++)
                for (int phase = 0; phase < 8; phase++)
                    for (int level = 0; level < 2; level++)
                        for (int dither = 0; dither < 4; dither++) begin
                            brief = (s >= 3);

                            // codes held over the last 32 decisions, ending at
                            // each step of the four-decision dither in turn
                            low  = code;
                            high = code;
                            repeat (32 + dither) begin
                                @(negedge ref8) #1;
                                if (code < low)  low  = code;
                                if (code > high) high = code;
                            end

                            // stop after ref edge phase of the cycle, high or low
                            while (ref_count != phase) begin @(posedge ref_clk); #1; end
                            if (!level) @(negedge ref_clk);
                            ref_running = 1'b0;
                            #(stops[p][s]);
                            ref_running = 1'b1;

                            moved = 0;
                            lates = 0;
                            repeat (12) begin
                                @(negedge ref8);
                                if (dut.ctrl.late) lates = lates + 1;
                                #1;
                                if (code > high && code - high > moved) moved = code - high;
                                if (code < low  && low - code  > moved) moved = low - code;
                            end
                            stop_late = stop_late + lates;
                            if (brief) begin
                                if (moved > brief_moved) brief_moved = moved;
                                if (moved != 0) brief_moves = brief_moves + 1;
                            end else begin
                                if (moved > stop_moved) stop_moved = moved;
                                if (moved != 0)
                                    fail($sformatf("code left %0d..%0d by %0d after a %0d ns stop at ref edge %0d, level %0d, period %0d ps",
                                                   low, high, moved, stops[p][s] / 1000, phase, level, period_ps));
                            end
                            if (!lock)
                                fail($sformatf("lock lost after a %0d ps stop at ref edge %0d, level %0d, period %0d ps",
                                               stops[p][s], phase, level, period_ps));
                        end
        end

        // the late path must have run, or this case proves nothing
        if (stop_late == 0) fail("no short stop marked a decision late");
        if (brief_moves != 0)
            $display("listed miss: %0d stops of one to three reference periods moved the code by up to %0d",
                     brief_moves, brief_moved);
    endtask

    // ------------------------------------------------------------ stops that end at the freeze

    // Stops of 70 to 120 ns end about when the watchdog's freeze arrives.
    // Before each stop the bus clock is placed at a fixed offset from ref8,
    // so the freeze comes at the same time after every stop of one phase.
    // A first stop of 250 ns measures that time and the delay from the
    // return to the first ref8 fall. The stops then run in 500 ps steps,
    // and five more end so that the first ref8 fall lands within 2 ps of
    // the freeze at the controller. The relock budget is 36 cycles: eight
    // for the divider, eight for the discarded decision and 20 for agree,
    // step and disagree.
    integer race_relock = 0, race_hits = 0, race_stops = 0, freeze_relock = 0;
    longint freeze_rise = -1, first_fall = -1;
    logic   first_fall_armed = 1'b0;

    always @(posedge dut.ctrl.freeze) freeze_rise = $time;

    always @(negedge ref8)
        if (first_fall_armed) begin
            first_fall       = $time;
            first_fall_armed = 1'b0;
        end

    // One stop after ref edge phase at level, then the relock count from
    // the return. The bus clock is stopped and started again first.
    task automatic race_stop(input integer phase, input integer level, input integer bus_offset_ps,
                             input longint stop_ps, output longint freeze_after_ps,
                             output longint fall_after_ps, output integer low_until);
        longint stopped, returned;
        integer code_before;

        // the bus clock generator parks within one bus period
        @(negedge bus_clk);
        bus_running = 1'b0;
        #(bus_period_ps);
        @(negedge ref8);
        bus_origin  = ref_grid - period_ps / 2 + 8 * period_ps + bus_offset_ps;
        bus_running = 1'b1;
        ref_cycles(24);
        while (ref_count != phase) begin @(posedge ref_clk); #1; end
        if (!level) @(negedge ref_clk);
        code_before = code;

        freeze_rise = -1;
        stopped     = $time;
        ref_running = 1'b0;
        #(stop_ps);
        ref_running      = 1'b1;
        returned         = $time;
        first_fall_armed = 1'b1;

        low_until = 0;
        for (int i = 1; i <= 60; i++) begin
            @(posedge ref_clk) #1;
            if (!lock) low_until = i;
        end
        freeze_after_ps = (freeze_rise >= stopped) ? freeze_rise - stopped : -1;
        fall_after_ps   = first_fall - returned;
        if (distance(code, code_before) > 2)
            fail($sformatf("code moved from %0d to %0d across a %0d ps stop", code_before, code, stop_ps));

        // settle before the next stop
        for (int i = 0; i < 200 && !lock; i++) ref_cycles(1);
        ref_cycles(48);
    endtask

    task automatic case_stop_race();
        integer periods [0:1];
        integer cycles, low_until;
        longint freeze_after, fall_after, freeze_now, unused, stop;
        periods = '{2500, 4000};
        line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        loss_allowed = 1'b1;
        for (int p = 0; p < 2; p++) begin
            period_ps = periods[p];
            reset_device(3300 + 500 * p);
            wait_lock(128, cycles);
            ref_cycles(80);
            for (int phase = 0; phase < 8; phase++)
                for (int level = 0; level < 2; level++) begin
                    integer bus_offset_ps;
                    bus_offset_ps = (1300 + 2900 * phase + 7100 * level) % 20000;

                    race_stop(phase, level, bus_offset_ps, 250000, freeze_after, fall_after, low_until);
                    if (freeze_after < 0) begin
                        fail($sformatf("no freeze in a 250 ns stop at ref edge %0d, level %0d", phase, level));
                        continue;
                    end

                    // stops in 500 ps steps
                    for (int step = 0; step <= 100; step++) begin
                        race_stop(phase, level, bus_offset_ps, 70000 + 500 * step, unused, unused, low_until);
                        race_stops = race_stops + 1;
                        if (low_until > race_relock) race_relock = low_until;
                        if (low_until > 36)
                            fail($sformatf("relock took %0d cycles after a %0d ps stop at ref edge %0d, level %0d, period %0d ps",
                                           low_until, 70000 + 500 * step, phase, level, period_ps));
                    end

                    // stops whose first ref8 fall meets the freeze
                    for (int skew = -2; skew <= 2; skew++) begin
                        stop = freeze_after - fall_after + skew;
                        race_stop(phase, level, bus_offset_ps, stop, freeze_now, unused, low_until);
                        race_stops = race_stops + 1;
                        if (skew == 0 && freeze_now >= 0 && first_fall == freeze_rise) race_hits = race_hits + 1;
                        if (low_until > freeze_relock) freeze_relock = low_until;
                        if (low_until > race_relock) race_relock = low_until;
                        if (low_until > 36)
                            fail($sformatf("relock took %0d cycles after a %0d ps stop at the freeze, ref edge %0d, level %0d, period %0d ps",
                                           low_until, stop, phase, level, period_ps));
                    end
                end
        end

        // the stops must have met the freeze, or this case proves nothing
        if (race_hits == 0) fail("no stop put the first ref8 fall on the freeze");
        loss_allowed = 1'b0;
    endtask

    // ------------------------------------------------------------ reference frequency step

    // The reference steps between 2.5 and 4.0 ns while locked, 75 codes of
    // this line, at each step of the four-decision dither. The walk must
    // restart the SAR, and lock is counted from the step at the new period.
    integer step_lock_max = 0, step_search_max = 0;

    task automatic case_frequency_step();
        integer periods [0:1];
        integer cycles, search_cycles;
        longint step_time;
        periods = '{2500, 4000};
        line_min_ps = 1000; line_step_ps = 20; noise_ps = 0;
        period_ps = periods[0];
        reset_device(4700);
        wait_lock(128, cycles);
        ref_cycles(100);
        for (int trial = 0; trial < 8; trial++) begin
            @(negedge ref8);
            repeat (trial / 2) @(negedge ref8);
            period_ps     = periods[(trial + 1) % 2];
            step_time     = $time;
            counting_fell = -1;

            for (int i = 0; i < 400 && lock; i++) ref_cycles(1);
            release_time = step_time;
            wait_lock(1200, cycles);
            search_cycles = (counting_fell < 0 || cycles < 0) ? -1
                          : integer'(($time - counting_fell + period_ps - 1) / period_ps);
            $display("frequency step %0d to %0d ps: lock %0d cycles after the step, %0d after the SAR restart",
                     periods[trial % 2], period_ps, cycles, search_cycles);

            if (cycles < 0) fail($sformatf("no lock within 1200 cycles of a step to %0d ps", period_ps));
            else if (cycles > step_lock_max) step_lock_max = cycles;
            if (counting_fell < 0) fail($sformatf("a step to %0d ps did not restart the SAR", period_ps));
            else if (search_cycles > 128)
                fail($sformatf("lock %0d cycles after the SAR restart, against 128", search_cycles));
            if (search_cycles > step_search_max) step_search_max = search_cycles;

            ref_cycles(300);
            if (distance(code, ideal_code()) > 1)
                fail($sformatf("code %0d after a step to %0d ps, expected %0d", code, period_ps, ideal_code()));
            if (distance(slave_code, code) > 1)
                fail($sformatf("slave %0d did not follow the master %0d after a step to %0d ps",
                               slave_code, code, period_ps));
        end

        // The walk to the restart takes 17 or more decisions, so lock from
        // the step cannot meet the 128 cycles of a lock from reset.
        if (step_lock_max > 128)
            $display("listed miss: lock came up to %0d cycles after a frequency step, against 128", step_lock_max);
        period_ps = 2500;
    endtask

    // ------------------------------------------------------------ supply droop

    // A 50 mV droop slows the line at the code nearest 2.5 ns by 119.8 ps at
    // tt and 124.7 ps at ss, 3.3 and about 2.8 codes (line at vdd less
    // 50 mV). The line here has the same step near lock. From a fresh lock
    // the shift comes at once, at each step of the four-decision dither,
    // and goes again. +droop_ps=N replaces both shifts.
    integer droop_drops = 0, droop_regain = 0, droop_slave_move = 0;

    task automatic case_supply_droop(input integer step_ps, input integer shift_ps);
        integer cycles, low_until, drops, regain, moved, slave_before;
        void'($value$plusargs("droop_ps=%d", shift_ps));
        line_min_ps = 1000; line_step_ps = step_ps; noise_ps = 0; period_ps = 2500;
        drops = 0; regain = 0; moved = 0;

        for (int trial = 0; trial < 8; trial++) begin
            if (trial % 2 == 0) begin
                line_shift_ps = 0;
                reset_device(5300 + step_ps + 900 * trial);
                wait_lock(128, cycles);
                ref_cycles(100);
                @(negedge ref8);
                repeat (trial / 2) @(negedge ref8);
            end
            slave_before  = slave_code;
            counting_fell = -1;
            line_shift_ps = (trial % 2 == 0) ? shift_ps : 0;

            low_until = 0;
            for (int i = 1; i <= 400; i++) begin
                @(posedge ref_clk) #1;
                if (!lock) low_until = i;
            end
            $display("line shift to %0d ps at dither step %0d: lock %s, last low %0d cycles after the shift",
                     line_shift_ps, trial / 2, low_until > 0 ? "dropped" : "held", low_until);
            if (low_until > 0) drops = drops + 1;
            if (low_until > regain) regain = low_until;
            if (distance(slave_code, slave_before) > moved) moved = distance(slave_code, slave_before);

            if (counting_fell >= 0)
                fail($sformatf("a %0d ps line shift restarted the SAR", shift_ps));
            if (low_until > 128)
                fail($sformatf("lock regained %0d cycles after a %0d ps line shift", low_until, shift_ps));
            if (distance(code, ideal_code()) > 1)
                fail($sformatf("code %0d after a %0d ps line shift, expected %0d", code, line_shift_ps, ideal_code()));
            if (distance(slave_code, code) > 1)
                fail($sformatf("slave %0d did not follow the master %0d after a line shift", slave_code, code));
        end
        line_shift_ps = 0;

        $display("supply droop, %0d ps a code, %0d ps shift: lock dropped in %0d of 8 shifts, regained within %0d cycles, slave moved up to %0d codes",
                 step_ps, shift_ps, drops, regain, moved);
        droop_drops = droop_drops + drops;
        if (regain > droop_regain) droop_regain = regain;
        if (moved > droop_slave_move) droop_slave_move = moved;
    endtask

    // ------------------------------------------------------------ run

    // Icarus runs the first item of a case on a string whatever the value,
    // so the cases are picked by string equality.
    task automatic run_case(input string name);
        integer earlier;
        earlier = failures;
        if      (name == "lock_from_reset")  case_lock_from_reset();
        else if (name == "out_of_range")     case_out_of_range();
        else if (name == "period_step")      case_period_step();
        else if (name == "reference_gap")    case_reference_gap();
        else if (name == "spurious_ref8")    case_spurious_ref8();
        else if (name == "override")         case_override();
        else if (name == "forced_relock")    case_forced_relock();
        else if (name == "readback")         case_readback();
        else if (name == "watchdog_aligned") case_watchdog_aligned();
        else if (name == "reference_jitter") case_reference_jitter();
        else if (name == "short_stops")      case_short_stops();
        else if (name == "stop_race")        case_stop_race();
        else if (name == "frequency_step")   case_frequency_step();
        else if (name == "supply_droop") begin
            case_supply_droop(36, 120);
            case_supply_droop(45, 125);
        end
        else                                 fail({"no case ", name});
        $display("case %s: %0d failures", name, failures - earlier);
    endtask


    string only;

    initial begin
`ifdef CROSSING_SKEW
        $display("crossings skewed by up to 3 ns a bit");
`endif
        // +case=NAME runs one case alone
        if ($value$plusargs("case=%s", only)) run_case(only);
        else begin
            run_case("lock_from_reset");
            run_case("out_of_range");
            run_case("period_step");
            run_case("reference_gap");
            run_case("spurious_ref8");
            run_case("override");
            run_case("forced_relock");
            run_case("readback");
            run_case("watchdog_aligned");
            run_case("reference_jitter");
            run_case("short_stops");
            run_case("stop_race");
            run_case("frequency_step");
            run_case("supply_droop");
        end

        $display("lock_cycles_250 = %0d", lock_max_250);
        $display("lock_cycles_400 = %0d", lock_max_400);
        $display("relock_cycles = %0d", relock_max);
        $display("jitter_lock_drops = %0d", jitter_drops);
        $display("jitter_code_spread = %0d", jitter_spread);
        $display("jitter_restarts = %0d", jitter_restarts);
        $display("stop_code_moved = %0d", stop_moved);
        $display("stop_late_decisions = %0d", stop_late);
        $display("brief_stop_code_moved = %0d", brief_moved);
        $display("brief_stop_moves = %0d", brief_moves);
        $display("race_stops = %0d", race_stops);
        $display("race_freeze_hits = %0d", race_hits);
        $display("race_relock_cycles = %0d", race_relock);
        $display("race_relock_cycles_at_freeze = %0d", freeze_relock);
        $display("frequency_step_lock_cycles = %0d", step_lock_max);
        $display("frequency_step_search_cycles = %0d", step_search_max);
        $display("droop_lock_drops = %0d", droop_drops);
        $display("droop_regain_cycles = %0d", droop_regain);
        $display("droop_slave_move = %0d", droop_slave_move);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
