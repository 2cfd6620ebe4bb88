// ------------------------------------------------------------------
// joist_ctrl.sv : lock controller and slave code, ref8 domain
// ------------------------------------------------------------------

module joist_ctrl (
    input  logic       ref8,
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

    localparam logic [7:0] START_CODE = 8'h80;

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
    logic hold, hold_set;

    assign hold_set = freeze && (freeze_activity == activity) && reset_sync;

    // hold has no reset, because the synthesis front end takes one
    // asynchronous control per flip-flop. It clears on every ref8 edge, so
    // the two edges of the reset synchroniser clear it before the sequencer
    // starts.
    always_ff @(negedge ref8 or posedge hold_set)
        if (hold_set) hold <= 1'b1;
        else          hold <= 1'b0;

    // A freeze that is still high at the first edge after the reference
    // returns keeps hold set for one more cycle. That second edge keeps its
    // decision unless the freeze carries the present count, which marks a
    // new loss (a divider that leaks gives single ref8 edges far apart).
    logic hold_taken, discard;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) hold_taken <= 1'b0;
        else             hold_taken <= hold;

    assign discard = hold && (!hold_taken || freeze_activity == activity);

    // ------------------------------------------------------------ sequencer state

    logic       counting;         // 0: SAR, 1: up/down counter
    logic [2:0] trial_bit;
    logic       previous_decision;
    logic       pair_valid;
    logic       lock_state;
    logic       step_up;
    logic [2:0] step_run;
    logic       locked_once;
    logic [7:0] override_code;

    // ------------------------------------------------------------ averaging window

    logic [7:0]  window [0:7];
    logic [10:0] window_sum;
    logic [7:0]  average_code;

    // ------------------------------------------------------------ next state

    logic [7:0]  code_next;
    logic        counting_next;
    logic [2:0]  trial_bit_next;
    logic        previous_decision_next;
    logic        pair_valid_next;
    logic        lock_next;
    logic        step_up_next;
    logic [2:0]  step_run_next;
    logic        range_low_next, range_high_next;
    logic        override_next;
    logic [7:0]  override_code_next;
    logic        fill_window;
    logic        agree;

    always_comb begin
        code_next              = code;
        counting_next          = counting;
        trial_bit_next         = trial_bit;
        previous_decision_next = decision;
        pair_valid_next        = pair_valid;
        lock_next              = lock_state;
        step_up_next           = step_up;
        step_run_next          = step_run;
        range_low_next         = range_low;
        range_high_next        = range_high;
        override_next          = override_active;
        override_code_next     = override_code;
        agree                  = 1'b0;

        if (command_seen && command_override) begin
            // override: master takes the written code, counter stops
            override_next      = 1'b1;
            override_code_next = command_code;
            code_next          = command_code;
            lock_next          = 1'b0;
            range_low_next     = 1'b0;
            range_high_next    = 1'b0;
            pair_valid_next    = 1'b0;

        end else if ((command_seen && command_relock) || (discard && !counting && !override_active)) begin
            // restart the SAR
            override_next   = 1'b0;
            counting_next   = 1'b0;
            trial_bit_next  = 3'd7;
            code_next       = START_CODE;
            lock_next       = 1'b0;
            range_low_next  = 1'b0;
            range_high_next = 1'b0;
            pair_valid_next = 1'b0;
            step_run_next   = 3'd0;

        end else if (command_seen && override_active) begin
            // override released: count on from the override code
            override_next   = 1'b0;
            counting_next   = 1'b1;
            lock_next       = 1'b0;
            pair_valid_next = 1'b0;
            step_run_next   = 3'd0;

        end else if (override_active) begin
            pair_valid_next = 1'b0;

        end else if (discard) begin
            // first decision after the reference returns is stale
            lock_next       = 1'b0;
            pair_valid_next = 1'b0;
            step_run_next   = 3'd0;

        end else if (!counting) begin
            // SAR: keep the trial bit when the line is short
            if (!decision) code_next[trial_bit] = 1'b0;
            if (trial_bit == 3'd0) begin
                counting_next   = 1'b1;
                pair_valid_next = 1'b0;
            end else begin
                trial_bit_next            = trial_bit - 3'd1;
                code_next[trial_bit_next] = 1'b1;
            end

        end else begin
            // counter: step only on two agreeing decisions
            pair_valid_next = 1'b1;
            agree           = pair_valid && (decision == previous_decision);
            if (pair_valid) begin
                range_high_next = agree &&  decision && (code == 8'hFF);
                range_low_next  = agree && !decision && (code == 8'h00);
            end

            if (agree && !range_high_next && !range_low_next) begin
                code_next = decision ? code + 8'd1 : code - 8'd1;
                if (step_up == decision && step_run != 3'd0)
                    step_run_next = (step_run == 3'd4) ? 3'd4 : step_run + 3'd1;
                else
                    step_run_next = 3'd1;
                step_up_next = decision;
                if (step_run_next == 3'd4) lock_next = 1'b0;
            end else if (pair_valid && !agree) begin
                step_run_next = 3'd0;
                lock_next     = 1'b1;
            end

            if (range_high_next || range_low_next) lock_next = 1'b0;
        end
    end

    assign fill_window = lock_next && !lock_state;

    // ------------------------------------------------------------ sequencer registers

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            code              <= START_CODE;
            counting          <= 1'b0;
            trial_bit         <= 3'd7;
            previous_decision <= 1'b0;
            pair_valid        <= 1'b0;
            lock_state        <= 1'b0;
            step_up           <= 1'b0;
            step_run          <= 3'd0;
            range_low         <= 1'b0;
            range_high        <= 1'b0;
            override_active   <= 1'b0;
            override_code     <= START_CODE;
            command_ack       <= 1'b0;
        end else begin
            code              <= code_next;
            counting          <= counting_next;
            trial_bit         <= trial_bit_next;
            previous_decision <= previous_decision_next;
            pair_valid        <= pair_valid_next;
            lock_state        <= lock_next;
            step_up           <= step_up_next;
            step_run          <= step_run_next;
            range_low         <= range_low_next;
            range_high        <= range_high_next;
            override_active   <= override_next;
            override_code     <= override_code_next;
            if (command_seen) command_ack <= command_sync[1];
        end

    assign lock = lock_state && !hold && !range_low && !range_high;

    // ------------------------------------------------------------ averaged slave target

    // The window is filled with the master code at every lock, so no SAR
    // trial code reaches the average. The target moves only once the
    // average is 3/4 LSB (six eighths) away from it.
    logic [10:0] sum_next;
    logic signed [12:0] distance;

    assign sum_next = fill_window ? {code_next, 3'b000}
                                  : window_sum - {3'b000, window[7]} + {3'b000, code_next};
    assign distance = $signed({2'b00, sum_next}) - $signed({2'b00, average_code, 3'b000});

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            for (int i = 0; i < 8; i++) window[i] <= START_CODE;
            window_sum   <= {START_CODE, 3'b000};
            average_code <= START_CODE;
        end else if (fill_window) begin
            for (int i = 0; i < 8; i++) window[i] <= code_next;
            window_sum   <= sum_next;
            average_code <= code_next;
        end else if (lock_state && lock_next) begin
            window[0] <= code_next;
            for (int i = 1; i < 8; i++) window[i] <= window[i-1];
            window_sum <= sum_next;
            if (distance >= 13'sd6 || distance <= -13'sd6)
                average_code <= 8'((sum_next + 11'd4) >> 3);
        end

    // ------------------------------------------------------------ slave register

    // Only the first lock after reset loads the slave directly. Every later
    // change waits for phyupd_ack, which the SoC gives between reads.
    logic [7:0] slave_target;

    always_comb
        if (override_next)    slave_target = override_code_next;
        else if (locked_once) slave_target = average_code;
        else                  slave_target = slave_code;

    always_ff @(negedge ref8 or negedge reset_sync)
        if (!reset_sync) begin
            slave_code  <= START_CODE;
            phyupd_req  <= 1'b0;
            locked_once <= 1'b0;
        end else begin
            if (fill_window && !locked_once) begin
                slave_code  <= code_next;
                locked_once <= 1'b1;
            end else if (phyupd_req && phyupd_ack) begin
                slave_code <= slave_target;
                phyupd_req <= 1'b0;
            end else if (!phyupd_req && !phyupd_ack && slave_target != slave_code) begin
                phyupd_req <= 1'b1;
            end
        end

endmodule
