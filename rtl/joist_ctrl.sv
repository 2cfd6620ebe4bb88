// ------------------------------------------------------------------
// joist_ctrl.sv : lock controller and slave code, ref8 domain
// ------------------------------------------------------------------

module joist_ctrl (
    input  logic       ref8,
    input  logic       bus_clk,
    input  logic       rst_n,
    input  logic       decision,

    // freeze from the watchdog
    input  logic       freeze,
    input  logic [2:0] freeze_activity,
    output logic [2:0] activity,

    // command snapshot from the bus domain
    input  logic       command_req,
    input  logic       command_relock,
    input  logic       command_override,
    input  logic [7:0] command_code,
    output logic       command_ack,

    // readback snapshot to the bus domain
    input  logic       readback_req,
    output logic       readback_ack,
    output logic [7:0] readback_code,
    output logic [7:0] readback_slave,

    // delay line and slave
    output logic [7:0] code,
    output logic [7:0] slave_code,
    output logic       phyupd_req,
    input  logic       phyupd_ack,

    // status
    output logic       lock,
    output logic       range_low,
    output logic       range_high,
    output logic       override_active
);

    localparam logic [7:0]        START_CODE = 8'h80;
    localparam logic signed [7:0] WINDOW_LSB = 8'sd3;
    localparam logic signed [7:0] FAR_LSB    = 8'sd16;

    // Every flip-flop here is clocked on the falling edge of ref8. The
    // detector samples one reference edge after ref8 rises, so the decision
    // is steady when ref8 falls.

    // ------------------------------------------------------------ reset synchroniser

    logic reset_meta, reset_sync;

    always_ff @(negedge ref8 or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // ------------------------------------------------------------ bus crossings

    logic [1:0] command_sync, readback_sync;
    logic       command_seen, readback_seen;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            command_sync  <= 2'b00;
            readback_sync <= 2'b00;
        end else begin
            command_sync  <= {command_sync[0], command_req};
            readback_sync <= {readback_sync[0], readback_req};
        end

    assign command_seen  = command_sync[1]  != command_ack;
    assign readback_seen = readback_sync[1] != readback_ack;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            readback_ack   <= 1'b0;
            readback_code  <= START_CODE;
            readback_slave <= START_CODE;
        end else if (readback_seen) begin
            readback_ack   <= readback_sync[1];
            readback_code  <= code;
            readback_slave <= slave_code;
        end

    // ------------------------------------------------------------ activity count

    // A three-bit Gray count, so the bus domain sees movement even when two
    // clocks of the same frequency keep one bit near its sampling edge.
    logic [2:0] activity_count, activity_next;

    assign activity_next = activity_count + 3'd1;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            activity_count <= 3'd0;
            activity       <= 3'd0;
        end else begin
            activity_count <= activity_next;
            activity       <= activity_next ^ (activity_next >> 1);
        end

    // ------------------------------------------------------------ hold on reference loss

    // The freeze pulse sets hold without a ref8 edge, because ref8 is stopped
    // when it comes. It is ignored once the activity count has moved past the
    // value it carries, since the reference is then already back.
    logic hold, hold_set, holding, discard;

    assign hold_set = freeze && (freeze_activity == activity) && reset_sync;

    // hold has no reset, because the synthesis front end takes one
    // asynchronous control per flip-flop. It clears on every ref8 edge, so
    // the two edges of the reset synchroniser clear it before the sequencer
    // starts.
    always_ff @(negedge ref8 or posedge hold_set)
        if (hold_set) hold <= 1'b1;
        else          hold <= 1'b0;

    // hold acts only while the freeze carries the present count. A freeze
    // that rises on the same instant as the first edge after the reference
    // returns may set hold after that edge has moved the count, and it must
    // then neither discard the next decision nor drop lock. The count that
    // the freeze carries moves at the earliest two bus cycles after the
    // count itself, later than the next ref8 edge, which clears hold.
    assign holding = hold && (freeze_activity == activity);
    assign discard = holding;

    // ------------------------------------------------------------ late sample

    // ref8 stays high for four reference periods, 16 ns at most. A stop of
    // the reference in that phase delays the detector's sample edge, so the
    // decision read at the ref8 fall may have seen the line output early.
    // A whole bus_clk period inside one high phase marks that decision as
    // late, and it is ignored. The counters are cleared while ref8 is low,
    // and the clear on the falling edge acts only after the sequencer has
    // read them.
    logic [1:0] stretch_rise, stretch_fall;
    logic       late;

    always_ff @(posedge bus_clk or negedge ref8)
        if (!ref8) stretch_rise <= 2'b00;
        else       stretch_rise <= {stretch_rise[0], 1'b1};

    always_ff @(negedge bus_clk or negedge ref8)
        if (!ref8) stretch_fall <= 2'b00;
        else       stretch_fall <= {stretch_fall[0], 1'b1};

    assign late = stretch_rise[1] || stretch_fall[1];

    // ------------------------------------------------------------ sequencer state

    typedef struct packed {
        logic [7:0] code;
        logic       counting;
        logic [2:0] trial_bit;
        logic       pair_valid;
        logic       lock;
        logic       centred;
        logic       range_low;
        logic       range_high;
    } sequencer_t;

    logic       counting;         // 0: SAR, 1: up/down counter
    logic [2:0] trial_bit;
    logic       previous_decision;
    logic       pair_valid;
    logic       lock_state;
    logic       centred;          // lock_centre comes from a lock
    logic       locked_once;
    logic [7:0] lock_centre;

    sequencer_t present, upcoming;

    assign present = {code, counting, trial_bit, pair_valid, lock_state,
                      centred, range_low, range_high};

    // ------------------------------------------------------------ command decode

    logic       override_next;
    logic [7:0] override_code_next;
    logic       restart;

    assign restart = (command_seen && command_relock) || (discard && !counting && !override_active);

    // The counter stands still under override, so the master code is the
    // override code and needs no register of its own.
    always_comb begin
        override_next      = override_active;
        override_code_next = code;
        if (command_seen && command_override) begin
            override_next      = 1'b1;
            override_code_next = command_code;
        end else if (restart || (command_seen && override_active)) begin
            override_next      = 1'b0;
        end
    end

    // ------------------------------------------------------------ next state, both outcomes

    // The decision arrives late in the half cycle, so the next state is
    // worked out for both of its values from registers alone and the
    // decision only selects one at the end.
    for (genvar d = 0; d < 2; d++) begin : outcome
        localparam logic decided = (d == 1);

        sequencer_t state;
        logic       agree, high, low;
        logic [7:0] trial_mask, stepped, offset;

        assign trial_mask = 8'd1 << trial_bit;
        assign stepped    = decided ? code + 8'd1 : code - 8'd1;
        assign offset     = stepped - lock_centre;

        always_comb begin
            state = present;
            agree = 1'b0;
            high  = 1'b0;
            low   = 1'b0;

            if (command_seen && command_override) begin
                // override: master takes the written code, counter stops
                state.code       = command_code;
                state.lock       = 1'b0;
                state.centred    = 1'b0;
                state.range_low  = 1'b0;
                state.range_high = 1'b0;
                state.pair_valid = 1'b0;

            end else if (restart) begin
                // restart the SAR
                state.counting   = 1'b0;
                state.trial_bit  = 3'd7;
                state.code       = START_CODE;
                state.lock       = 1'b0;
                state.centred    = 1'b0;
                state.range_low  = 1'b0;
                state.range_high = 1'b0;
                state.pair_valid = 1'b0;

            end else if (command_seen && override_active) begin
                // override released: count on from the override code
                state.counting   = 1'b1;
                state.lock       = 1'b0;
                state.pair_valid = 1'b0;

            end else if (override_active) begin
                state.pair_valid = 1'b0;

            end else if (discard) begin
                // first decision after the reference returns is stale
                state.lock       = 1'b0;
                state.pair_valid = 1'b0;

            end else if (late) begin
                // sample edge possibly late: nothing moves

            end else if (!counting) begin
                // SAR: keep the trial bit when the line is short
                state.code = (decided ? code : code & ~trial_mask) | (trial_mask >> 1);
                if (trial_bit == 3'd0) begin
                    state.counting   = 1'b1;
                    state.pair_valid = 1'b0;
                end else begin
                    state.trial_bit  = trial_bit - 3'd1;
                end

            end else begin
                // counter: step only on two agreeing decisions
                agree = pair_valid && (decided == previous_decision);
                high  = pair_valid ? agree &&  decided && (code == 8'hFF) : range_high;
                low   = pair_valid ? agree && !decided && (code == 8'h00) : range_low;

                state.pair_valid = 1'b1;
                state.range_high = high;
                state.range_low  = low;

                // Lock is lost only when a step leaves the window of
                // WINDOW_LSB around the averaged code. A run of agreeing
                // decisions alone drops nothing, because reference jitter
                // gives such runs while the loop is sound.
                if (agree && !high && !low) begin
                    state.code = stepped;
                    if ($signed(offset) > WINDOW_LSB || $signed(offset) < -WINDOW_LSB)
                        state.lock = 1'b0;

                    // A walk of more than FAR_LSB from the centre of the last
                    // lock restarts the SAR. A 10 % period step at 400 MHz
                    // moves the master up to about 10 LSB, and must stay a
                    // walk because the loop bench compares it with the model.
                    if (centred && ($signed(offset) > FAR_LSB || $signed(offset) < -FAR_LSB)) begin
                        state.counting   = 1'b0;
                        state.trial_bit  = 3'd7;
                        state.code       = START_CODE;
                        state.centred    = 1'b0;
                        state.pair_valid = 1'b0;
                    end
                end else if (pair_valid && !agree) begin
                    state.lock    = 1'b1;
                    state.centred = 1'b1;
                end

                if (high || low) state.lock = 1'b0;
            end
        end
    end

    assign upcoming = decision ? outcome[1].state : outcome[0].state;

    logic fill_window;

    assign fill_window = upcoming.lock && !lock_state;

    // ------------------------------------------------------------ sequencer registers

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            code              <= START_CODE;
            counting          <= 1'b0;
            trial_bit         <= 3'd7;
            previous_decision <= 1'b0;
            pair_valid        <= 1'b0;
            lock_state        <= 1'b0;
            centred           <= 1'b0;
            range_low         <= 1'b0;
            range_high        <= 1'b0;
            override_active   <= 1'b0;
            command_ack       <= 1'b0;
        end else begin
            code              <= upcoming.code;
            counting          <= upcoming.counting;
            trial_bit         <= upcoming.trial_bit;
            if (!late) previous_decision <= decision;
            pair_valid        <= upcoming.pair_valid;
            lock_state        <= upcoming.lock;
            centred           <= upcoming.centred;
            range_low         <= upcoming.range_low;
            range_high        <= upcoming.range_high;
            override_active   <= override_next;
            if (command_seen) command_ack <= command_sync[1];
        end

    assign lock = lock_state && !holding && !range_low && !range_high;

    // ------------------------------------------------------------ averaging window

    // The window and the average follow the registered code one ref8 cycle
    // after the step, which keeps the adder and the compare off the
    // decision path. A lock fills the window with the master code, so no
    // SAR trial code reaches the average. The average moves only once it
    // is 3/4 LSB (six eighths) away from its last value.
    //
    // The window shifts only while lock holds, when the code moves at most
    // one LSB a cycle. It is therefore kept as its newest code and seven
    // signed steps (01 up, 11 down), which takes 42 flops off the ref8
    // clock tree.
    logic [7:0]         window_newest, window_oldest;
    logic [1:0]         window_step [0:6];
    logic [10:0]        window_sum, sum_next;
    logic [7:0]         average_code;
    logic signed [12:0] distance;
    logic               fill_pending, shift_pending;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            fill_pending  <= 1'b0;
            shift_pending <= 1'b0;
        end else begin
            fill_pending  <= fill_window;
            shift_pending <= lock_state && upcoming.lock;
        end

    always_comb begin
        window_oldest = window_newest;
        for (int i = 0; i < 7; i++)
            window_oldest = window_oldest - 8'($signed(window_step[i]));
    end

    // The window of lock is centred on the average. While a fill is pending
    // the average still holds its value from before the lock, and the lock
    // code in the code register stands in for it.
    assign lock_centre = fill_pending ? code : average_code;

    assign sum_next = window_sum - {3'b000, window_oldest} + {3'b000, code};
    assign distance = $signed({2'b00, sum_next}) - $signed({2'b00, average_code, 3'b000});

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            window_newest <= START_CODE;
            for (int i = 0; i < 7; i++) window_step[i] <= 2'b00;
            window_sum    <= {START_CODE, 3'b000};
            average_code  <= START_CODE;
        end else if (fill_pending) begin
            window_newest <= code;
            for (int i = 0; i < 7; i++) window_step[i] <= 2'b00;
            window_sum    <= {code, 3'b000};
            average_code  <= code;
        end else if (shift_pending) begin
            window_newest  <= code;
            window_step[0] <= 2'(code - window_newest);
            for (int i = 1; i < 7; i++) window_step[i] <= window_step[i-1];
            window_sum <= sum_next;
            if (distance >= 13'sd6 || distance <= -13'sd6)
                average_code <= 8'((sum_next + 11'd4) >> 3);
        end

    // ------------------------------------------------------------ slave register

    // Only the first lock after reset loads the slave directly. Every later
    // change waits for phyupd_ack, which the SoC gives between reads.
    logic [7:0] slave_target;
    logic       update_req;

    // While a fill is pending the average still holds its value from before
    // the lock, so the code that is about to fill the window stands in.
    always_comb
        if (override_next)     slave_target = override_code_next;
        else if (!locked_once) slave_target = slave_code;
        else if (fill_pending) slave_target = code;
        else                   slave_target = average_code;

    // phyupd_ack is sampled as an asynchronous level. The SoC holds it
    // until phyupd_req moves, and the flop has a whole ref8 cycle to
    // settle before the load enable uses it.
    logic ack_sampled;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) ack_sampled <= 1'b0;
        else             ack_sampled <= phyupd_ack;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            slave_code  <= START_CODE;
            update_req  <= 1'b0;
            locked_once <= 1'b0;
        end else begin
            if (fill_window && !locked_once) begin
                slave_code  <= upcoming.code;
                locked_once <= 1'b1;
            end else if (update_req && ack_sampled) begin
                slave_code <= slave_target;
                update_req <= 1'b0;
            end else if (!update_req && !ack_sampled && slave_target != slave_code) begin
                update_req <= 1'b1;
            end
        end

    // ------------------------------------------------------------ update request port

    // phyupd_req is a level that the SoC takes through its own synchroniser
    // on ref, so it is driven by a flop of its own and never glitches. It
    // follows update_req one ref8 cycle later.
    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) phyupd_req <= 1'b0;
        else             phyupd_req <= update_req;

endmodule
