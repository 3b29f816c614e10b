// ---------------------------------------------------------------------------
// sequencer_tb.sv    Sequencer against a cycle-based reference model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    // -----------------------------------------------------------------------
    // Timing and run length
    // -----------------------------------------------------------------------
    localparam longint PERIOD_PS     = 625_000;     // 1.6 MHz CLK
    localparam longint HALF_PS       = PERIOD_PS / 2;
    localparam longint LAUNCH_FIRST  = 5_000;       // CONV launch window after the CLK edge
    localparam longint LAUNCH_LAST   = 615_000;
    localparam longint DIVIDER       = 64;
    localparam longint MIN_HIGH      = 20;          // CONV high, CLK periods
    localparam longint RESTART_DELAY = 2;           // edges after CONV is first seen high
    localparam logic   FIRST_DEM     = 1'b1;        // first conversion after EN
    localparam int     REPORT_LIMIT  = 20;

    localparam int LAUNCHED     = 0;
    localparam int FIXED_PHASE  = 1;
    localparam int DRIFTING     = 2;

    integer seed;
    integer bursts;
    integer stimulus_seed;
    integer range_seed;
    logic   finished = 1'b0;

    // -----------------------------------------------------------------------
    // Device under test
    // -----------------------------------------------------------------------
    logic clk       = 1'b0;
    logic conv      = 1'b0;
    logic range_pin = 1'b0;
    logic en        = 1'b0;
    logic chop, dem, range_l, enable;

    sequencer dut (
        .clk       (clk),
        .conv      (conv),
        .range_pin (range_pin),
        .en        (en),
        .chop      (chop),
        .dem       (dem),
        .range_l   (range_l),
        .enable    (enable)
    );

    // -----------------------------------------------------------------------
    // Gated clock
    // -----------------------------------------------------------------------
    // Rising edges stay on the grid HALF_PS + k * PERIOD_PS, also when the
    // clock is stopped and started again.
    logic clock_running = 1'b1;

    initial forever begin
        #(HALF_PS / 1000.0) clk = clock_running;
        #(HALF_PS / 1000.0) clk = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Time and random helpers
    // -----------------------------------------------------------------------
    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic longint next_rising_edge(input longint after_ps);
        return HALF_PS + ((after_ps - HALF_PS) / PERIOD_PS + 1) * PERIOD_PS;
    endfunction

    // Stimulus is moved 1 ps off a CLK edge, because a change on the edge
    // itself is a race in a zero-delay simulation.
    task automatic wait_until(input longint target_ps);
        longint now;
        if (target_ps % HALF_PS == 0) target_ps += 1;
        now = now_ps();
        if (target_ps > now) #((target_ps - now) / 1000.0);
    endtask

    function automatic longint draw(input bit range_stream, input longint low, input longint high);
        longint unsigned bits;
        if (range_stream) bits = {$random(range_seed), $random(range_seed)};
        else              bits = {$random(stimulus_seed), $random(stimulus_seed)};
        return low + longint'(bits % longint'(high - low + 1));
    endfunction

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------
    // The model counts CLK rising edges. The sequencer is enabled from the
    // second edge with EN high, samples CONV from the third, and restarts
    // two edges after it first sees CONV high after seeing it low.
    longint       edge_count        = 0;
    longint       release_edges     = 0;
    logic         model_enable      = 1'b0;
    longint       divider_origin    = 0;
    logic         model_dem         = 1'b0;
    logic         latched           = 1'b0;
    logic         conv_seen_valid   = 1'b0;
    logic         conv_seen         = 1'b0;
    longint       restart_edge      = -1;
    longint       first_restart     = -1;
    logic   [2:0] range_seen        = 3'b000;
    longint       range_samples     = 0;
    logic         model_range       = 1'b0;
    logic         model_range_known = 1'b0;

    // Coverage
    longint restarts       = 0;
    longint realigning     = 0;
    longint cancelled      = 0;
    longint enable_cycles  = 0;
    longint stopped_cycles = 0;
    longint range_changes  = 0;
    longint range_loads    = 0;
    longint range_holds    = 0;
    longint mode_bursts  [3];
    longint length_count [0:4 * DIVIDER + 1];

    always @(posedge clk) begin : model_edge
        logic restart;
        logic follow;

        edge_count += 1;
        range_seen  = {range_seen[1:0], range_pin};
        if (range_samples < 3) range_samples += 1;

        if (en) release_edges += 1;

        if (release_edges == 2) begin
            model_enable   = 1'b1;
            divider_origin = edge_count;
        end

        // CONV and the restart
        restart = (restart_edge == edge_count);

        if (release_edges >= 3) begin
            if (conv_seen_valid && !conv_seen && conv) restart_edge = edge_count + RESTART_DELAY;
            conv_seen       = conv;
            conv_seen_valid = 1'b1;
        end

        follow = !latched || restart;

        if (restart) begin
            if ((edge_count - divider_origin) % DIVIDER != 0) realigning += 1;
            if (latched && edge_count - divider_origin <= 4 * DIVIDER + 1)
                length_count[edge_count - divider_origin] += 1;
            if (!latched) first_restart = edge_count;
            divider_origin = edge_count;
            model_dem      = ~model_dem;
            latched        = 1'b1;
            restarts      += 1;
        end

        // Range register
        if (follow) begin
            if (restart && latched && model_range !== range_seen[2]) range_loads += 1;
            model_range       = range_seen[2];
            model_range_known = (range_samples >= 3);
        end else if (model_range !== range_seen[2]) begin
            range_holds += 1;
        end
    end

    // EN low resets at once, also with CLK stopped
    always @(negedge en) begin
        if (restart_edge > edge_count) cancelled += 1;
        release_edges   = 0;
        model_enable    = 1'b0;
        model_dem       = 1'b0;
        latched         = 1'b0;
        conv_seen_valid = 1'b0;
        restart_edge    = -1;
        first_restart   = -1;
    end

    function automatic logic model_chop();
        return model_enable && ((edge_count - divider_origin) % DIVIDER >= DIVIDER / 2);
    endfunction

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    localparam int CHOP_CHECK      = 0;
    localparam int DEM_CHECK       = 1;
    localparam int FIRST_DEM_CHECK = 2;
    localparam int RANGE_CHECK     = 3;
    localparam int ENABLE_CHECK    = 4;
    localparam int RESET_CHECK     = 5;
    localparam int RESTART_CHECK   = 6;
    localparam int CHECK_KINDS     = 7;

    string  check_name  [CHECK_KINDS];
    longint check_count [CHECK_KINDS];
    longint fail_count  [CHECK_KINDS];
    int     reported = 0;

    initial begin
        check_name[CHOP_CHECK]      = "chop";
        check_name[DEM_CHECK]       = "dem";
        check_name[FIRST_DEM_CHECK] = "first_dem";
        check_name[RANGE_CHECK]     = "range_l";
        check_name[ENABLE_CHECK]    = "enable";
        check_name[RESET_CHECK]     = "en_low";
        check_name[RESTART_CHECK]   = "restart";
    end

    task automatic check(input int kind, input logic observed, input logic expected);
        check_count[kind] += 1;
        if (observed !== expected) begin
            fail_count[kind] += 1;
            if (reported < REPORT_LIMIT)
                $display("# %.3f ns, CLK edge %0d: %s is %b, expected %b",
                         $realtime, edge_count, check_name[kind], observed, expected);
            reported += 1;
        end
    endtask

    task automatic check_reset();
        check(RESET_CHECK, chop,   1'b0);
        check(RESET_CHECK, dem,    1'b0);
        check(RESET_CHECK, enable, 1'b0);
    endtask

    // Outputs in the middle of every CLK period
    longint launched_restart_ps = -1;
    logic   previous_dem;

    always @(negedge clk) begin
        check(CHOP_CHECK,   chop,   model_chop());
        check(DEM_CHECK,    dem,    model_dem);
        check(ENABLE_CHECK, enable, model_enable);
        if (model_range_known) check(RANGE_CHECK, range_l, model_range);
        if (edge_count == first_restart) check(FIRST_DEM_CHECK, dem, FIRST_DEM);

        // DEM toggle on the third edge after a launched CONV
        if (now_ps() - HALF_PS == launched_restart_ps) begin
            check(RESTART_CHECK, dem ^ previous_dem, 1'b1);
            check(RESTART_CHECK, chop, 1'b0);
            launched_restart_ps = -1;
        end
        previous_dem = dem;
    end

    always @(negedge en) launched_restart_ps = -1;

    // Outputs 1 ns after EN falls, whether CLK runs or not
    always @(negedge en) begin
        #1;
        check_reset();
    end

    // -----------------------------------------------------------------------
    // EN cycles
    // -----------------------------------------------------------------------
    task automatic enable_cycle();
        enable_cycles += 1;

        if (draw(0, 0, 2) == 0) begin
            // CLK stopped
            stopped_cycles += 1;
            wait_until(now_ps() + draw(0, 1, 4 * PERIOD_PS));
            clock_running = 1'b0;
            wait_until(now_ps() + draw(0, PERIOD_PS, 10 * PERIOD_PS));
            en = 1'b0;
            wait_until(now_ps() + draw(0, PERIOD_PS, 10 * PERIOD_PS));
            check_reset();

            if (draw(0, 0, 1) == 0) begin
                en = 1'b1;
                wait_until(now_ps() + draw(0, 1, 10 * PERIOD_PS));
                clock_running = 1'b1;
            end else begin
                clock_running = 1'b1;
                wait_until(now_ps() + draw(0, 1, 6 * PERIOD_PS));
                en = 1'b1;
            end
        end else begin
            // CLK running
            wait_until(now_ps() + draw(0, 1, 2 * PERIOD_PS));
            en = 1'b0;
            wait_until(now_ps() + draw(0, PERIOD_PS / 5, 12 * PERIOD_PS));
            en = 1'b1;
        end
    endtask

    // -----------------------------------------------------------------------
    // Conversion bursts
    // -----------------------------------------------------------------------
    // A launched edge with no delay is a nonblocking assignment on the CLK
    // edge itself, the zero-delay form of a clock-to-output time.
    task automatic drive_conv(input logic level, input int mode, input longint at_ps, input longint launch_ps);
        if (mode == LAUNCHED && launch_ps == 0) begin
            wait_until(at_ps - 1000);
            if (level && en && release_edges >= 2 && !conv)
                launched_restart_ps = at_ps + 3 * PERIOD_PS;
            @(posedge clk) conv <= level;
        end else begin
            wait_until(at_ps + (mode == LAUNCHED ? launch_ps : 0));
            if (mode == LAUNCHED && level && en && release_edges >= 3 && conv_seen_valid && !conv_seen)
                launched_restart_ps = at_ps + 3 * PERIOD_PS;
            conv = level;
        end
    endtask

    task automatic conversion_burst();
        int     mode;
        longint conversions;
        longint period;
        longint rise;
        longint width;
        longint launch;
        longint last_rise;

        mode        = int'(draw(0, LAUNCHED, DRIFTING));
        conversions = draw(0, 1, 8);
        period      = draw(0, 1, 4) * DIVIDER * PERIOD_PS;
        launch      = (draw(0, 0, 2) == 0) ? 0 : draw(0, LAUNCH_FIRST, LAUNCH_LAST);
        mode_bursts[mode] += 1;

        // CONV left high by the last EN cycle
        if (conv) begin
            wait_until(now_ps() + draw(0, 1, 30 * PERIOD_PS));
            conv = 1'b0;
        end

        rise = now_ps() + draw(0, 1, 100 * PERIOD_PS);
        if (mode == LAUNCHED) rise = next_rising_edge(rise);

        for (longint i = 0; i < conversions; i++) begin
            width = draw(0, MIN_HIGH * PERIOD_PS, period - MIN_HIGH * PERIOD_PS);
            if (mode == LAUNCHED) width = (width / PERIOD_PS) * PERIOD_PS;

            drive_conv(1'b1, mode, rise, launch);
            last_rise = rise;

            // EN may fall before the restart
            if (i == conversions - 1 && draw(0, 0, 3) == 0) begin
                wait_until(now_ps() + draw(0, 1, 4 * PERIOD_PS));
                return;
            end

            drive_conv(1'b0, mode, rise + width, launch);

            rise += period;
            if (mode == DRIFTING) rise += draw(0, -PERIOD_PS, PERIOD_PS);
        end

        // EN falls within the last conversion
        wait_until(last_rise + draw(0, width + 1, period - 1));
    endtask

    // -----------------------------------------------------------------------
    // RANGE at any time
    // -----------------------------------------------------------------------
    task automatic range_stimulus();
        while (!finished) begin
            if (draw(1, 0, 1) == 0) wait_until(now_ps() + draw(1, 1, 4 * PERIOD_PS));
            else                    wait_until(now_ps() + draw(1, 1, 200 * PERIOD_PS));
            range_pin      = ~range_pin;
            range_changes += 1;
        end
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    initial begin
        longint failures;

        if (!$value$plusargs("seed=%d", seed))     seed   = 1;
        if (!$value$plusargs("bursts=%d", bursts)) bursts = 400;
        stimulus_seed = seed;
        range_seed    = seed + 1_000_003;

        fork
            range_stimulus();
        join_none

        for (int burst = 0; burst < bursts; burst++) begin
            enable_cycle();
            conversion_burst();
        end
        finished = 1'b1;

        // Report
        failures = 0;
        $display("# sequencer bench, seed %0d, %0d bursts, %0d CLK edges", seed, bursts, edge_count);
        for (int kind = 0; kind < CHECK_KINDS; kind++) begin
            $display("# %-10s %9d checks %7d failed", check_name[kind], check_count[kind], fail_count[kind]);
            failures += fail_count[kind];

            // A check that never ran counts as failed
            if (check_count[kind] == 0) begin
                $display("# %s was never checked", check_name[kind]);
                failures += 1;
            end
        end
        $display("# CONV in %0d bursts launched from CLK, %0d at a fixed phase, %0d drifting",
                 mode_bursts[LAUNCHED], mode_bursts[FIXED_PHASE], mode_bursts[DRIFTING]);
        $display("# %0d restarts, %0d moved the divider, %0d cancelled by EN",
                 restarts, realigning, cancelled);
        for (int length = 0; length <= 4 * DIVIDER + 1; length++)
            if (length_count[length] != 0)
                $display("# %0d conversions of %0d CLK periods", length_count[length], length);
        $display("# %0d EN cycles, %0d with CLK stopped", enable_cycles, stopped_cycles);
        $display("# %0d RANGE changes, %0d loaded at a restart, %0d CLK edges held against the pin",
                 range_changes, range_loads, range_holds);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
