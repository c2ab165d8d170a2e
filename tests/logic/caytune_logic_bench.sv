// ----------------------------------------------------------------------------
// caytune_logic_bench.sv   Calibration logic around the real-number VCO model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module caytune_logic_bench #(
    parameter string PARAMS = "model/caytune_vco_model_tt.params"
);

    `include "bench_checks.svh"

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------

    localparam real REF_PERIOD_NS = 1000.0;
    localparam real REF_PHASE_NS  = 371.853;
    localparam real WINDOW_S      = 2.0e-6;
    localparam real TUNE_CENTRE   = 0.6;
    localparam real TUNE_LOW      = 0.3;
    localparam real TUNE_HIGH     = 0.9;
    localparam real HOLD_TAU_NS   = 300.0;
    localparam real LOOP_TAU_NS   = 2000.0;
    localparam real COUNT_MARGIN  = 0.25;
    localparam real EDGE_SLACK_NS = 50.0;
    localparam real STALL_NS      = 12000.0;
    localparam int  SEARCH_STEPS  = 60000;
    localparam int  WAKE_STEPS    = 2000;
    localparam int  CODE_LOG      = 64;
    localparam real CLOCK_WAKE_NS = 100.0;
    localparam real CLOCK_GATE_NS = 1000.0;

    // ------------------------------------------------------------------------
    // Logic and VCO model
    // ------------------------------------------------------------------------

    logic        ref_clock = 1'b0;
    logic        rst_n     = 1'b1;
    logic        en        = 1'b0;
    logic        recal     = 1'b0;
    logic [11:0] n         = 12'd2000;
    logic        div8;
    logic [4:0]  code;
    logic        hold;
    logic        done;
    logic        clk;
    real         vtune     = TUNE_CENTRE;
    real         amp;
    real         freq;

    caytune_cal dut (
        .\ref  (ref_clock),
        .div8  (div8),
        .rst_n (rst_n),
        .en    (en),
        .recal (recal),
        .n     (n),
        .code  (code),
        .hold  (hold),
        .done  (done)
    );

    caytune_vco_model #(.PARAMS(PARAMS)) vco (
        .en    (en),
        .code  (code),
        .vtune (vtune),
        .clk   (clk),
        .div8  (div8),
        .amp   (amp),
        .freq  (freq)
    );

    // a second model, driven directly, for the full-rate clock
    logic       probe_en   = 1'b0;
    logic [4:0] probe_code = 5'd0;
    real        probe_tune = TUNE_CENTRE;
    logic       probe_clk;
    logic       probe_div8;
    real        probe_amp;
    real        probe_freq;

    caytune_vco_model #(.PARAMS(PARAMS)) probe (
        .en    (probe_en),
        .code  (probe_code),
        .vtune (probe_tune),
        .clk   (probe_clk),
        .div8  (probe_div8),
        .amp   (probe_amp),
        .freq  (probe_freq)
    );

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // 1 MHz on its own time grid, so its edges fall anywhere in a div8 cycle.
    // A stop holds the level and a restart stays on the grid.
    bit ref_stopped = 1'b0;

    initial begin
        #(REF_PHASE_NS);
        forever begin
            #(REF_PERIOD_NS / 2.0);
            if (!ref_stopped) ref_clock = ~ref_clock;
        end
    end

    // ------------------------------------------------------------------------
    // Tuning line
    // ------------------------------------------------------------------------

    // hold pulls the line to 0.6 V. Otherwise the loop settles it to the
    // level that puts N MHz on the VCO, or to a fixed level when one is set,
    // and keeps its charge while the VCO is off.
    real loop_voltage = 0.0;
    real loop_target  = TUNE_CENTRE;
    int  loop_code    = -1;
    int  loop_n       = -1;
    real loop_set     = -1.0;

    function automatic real lock_voltage(input int band, input int target);
        real low  = 0.0;
        real high = 1.2;
        real goal = real'(target) * 1.0e6;
        if (vco.frequency(5'(band), low) <= goal)  return low;
        if (vco.frequency(5'(band), high) >= goal) return high;
        for (int step = 0; step < 40; step++) begin
            real middle = 0.5 * (low + high);
            if (vco.frequency(5'(band), middle) > goal) low = middle;
            else                                         high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    always #1 begin
        if (hold === 1'b1) begin
            vtune = TUNE_CENTRE + (vtune - TUNE_CENTRE) * $exp(-1.0 / HOLD_TAU_NS);
        end else if (en === 1'b1) begin
            if (int'(code) != loop_code || int'(n) != loop_n || loop_voltage != loop_set) begin
                loop_code   = int'(code);
                loop_n      = int'(n);
                loop_set    = loop_voltage;
                loop_target = loop_voltage > 0.0 ? loop_voltage : lock_voltage(loop_code, loop_n);
            end
            vtune = loop_target + (vtune - loop_target) * $exp(-1.0 / LOOP_TAU_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Expected codes from the model
    // ------------------------------------------------------------------------

    // the offset is held at one count, 4, below N = 1024
    function automatic int threshold_of(input int target);
        automatic int offset = target / 256 + target / 1024;
        if (offset < 4) offset = 4;
        return target > offset ? target - offset : 0;
    endfunction

    function automatic real cycles(input int band, input real level);
        return vco.frequency(5'(band), level) / 8.0 * WINDOW_S;
    endfunction

    // A window holds the floor or the ceiling of its ideal count. It can also
    // open on a reference edge up to three div8 cycles before the trial code
    // reached the bank, so each count is given a quarter cycle either side.
    function automatic bit may_keep(input int band, input int target, input real level);
        int high = $rtoi($floor(cycles(band, level) + COUNT_MARGIN)) + 1;
        return 4 * high > threshold_of(target);
    endfunction

    function automatic bit may_drop(input int band, input int target, input real level);
        int low = $rtoi($floor(cycles(band, level) - COUNT_MARGIN));
        return 4 * low <= threshold_of(target);
    endfunction

    // the trial that decides bit position on the way to band
    function automatic int path_trial(input int band, input int position);
        return ((band >> position) << position) | (1 << position);
    endfunction

    // every code whose own search path the rule allows
    function automatic logic [31:0] expected_codes(input int target, input real level);
        logic [31:0] allowed = '0;
        for (int band = 0; band < 32; band++) begin
            bit possible = 1'b1;
            for (int position = 4; position >= 0; position--) begin
                int trial = path_trial(band, position);
                if (band[position] && !may_keep(trial, target, level))  possible = 1'b0;
                if (!band[position] && !may_drop(trial, target, level)) possible = 1'b0;
            end
            allowed[band] = possible;
        end
        return allowed;
    endfunction

    function automatic int code_count(input logic [31:0] allowed);
        int total = 0;
        for (int band = 0; band < 32; band++) total += int'(allowed[band]);
        return total;
    endfunction

    function automatic string expected_text(input logic [31:0] allowed);
        if (code_count(allowed) > 1)
            return $sformatf("either of {%s}, the count can be one off here", code_list(allowed));
        return $sformatf("expected {%s}", code_list(allowed));
    endfunction

    // N MHz between the band's frequencies at 0.9 and 0.3 V
    function automatic real band_margin_mhz(input int band, input int target);
        real top    = vco.frequency(5'(band), TUNE_LOW) / 1.0e6;
        real bottom = vco.frequency(5'(band), TUNE_HIGH) / 1.0e6;
        real goal   = real'(target);
        return (top - goal) < (goal - bottom) ? (top - goal) : (goal - bottom);
    endfunction

    // ------------------------------------------------------------------------
    // Port monitors
    // ------------------------------------------------------------------------

    real code_time [CODE_LOG];
    int  code_seen [CODE_LOG];
    int  code_changes  = 0;
    bit  logging       = 1'b0;
    bit  in_search     = 1'b0;
    int  slips         = 0;
    int  hold_rises    = 0;
    int  done_rises    = 0;
    int  div8_edges    = 0;
    int  edges_to_done = 0;
    real wake_time     = 0.0;
    real hold_rise     = 0.0;
    real done_rise     = 0.0;

    always @(code) begin
        if (logging && code_changes < CODE_LOG) begin
            code_time[code_changes] = $realtime;
            code_seen[code_changes] = int'(code);
            code_changes++;
        end
    end

    always @(posedge hold) begin
        hold_rises++;
        hold_rise = $realtime;
        if (logging) in_search = 1'b1;
    end

    always @(posedge done) begin
        done_rises++;
        done_rise     = $realtime;
        edges_to_done = div8_edges;
    end

    always @(posedge div8) div8_edges++;

    int probe_clk_rises  = 0;
    int probe_div8_rises = 0;

    always @(posedge probe_clk)  probe_clk_rises++;
    always @(posedge probe_div8) probe_div8_rises++;

    // Once hold has risen in a wake it must stay high, with done low, at
    // every div8 edge until done rises.
    always @(posedge div8) begin
        #0.001;
        if (in_search && done === 1'b1) in_search = 1'b0;
        if (in_search && hold !== 1'b1) slips++;
    end

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic wake();
        code_changes = 1;
        code_time[0] = $realtime;
        code_seen[0] = int'(code);
        slips        = 0;
        hold_rises   = 0;
        done_rises   = 0;
        div8_edges   = 0;
        wake_time    = $realtime;
        in_search    = hold === 1'b1;
        logging      = 1'b1;
        en           = 1'b1;
    endtask

    task automatic sleep();
        en        = 1'b0;
        logging   = 1'b0;
        in_search = 1'b0;
        #500;
    endtask

    task automatic wait_done(input int steps, output bit finished);
        finished = 1'b0;
        for (int step = 0; step < steps; step++) begin
            if (done === 1'b1) begin
                finished = 1'b1;
                break;
            end
            #1;
        end
        #1;
    endtask

    // the entry of the first trial, 10000, in this wake's code log
    function automatic int first_trial();
        int entry = 0;
        while (entry < code_changes && code_seen[entry] != 16) entry++;
        return entry;
    endfunction

    function automatic real first_decision();
        int entry = first_trial();
        return (entry + 1 < code_changes) ? code_time[entry + 1] : -1.0;
    endfunction

    // waits until the search applies its trial with the given index
    task automatic wait_trial(input int index, output real start);
        start = -1.0;
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            if (first_trial() + index < code_changes) begin
                start = code_time[first_trial() + index];
                break;
            end
            #1;
        end
    endtask

    // A code shown for less than a reference period is a step of the
    // sequencer (the retained code before LOAD, the last trial before SEAL).
    function automatic bit trial_lasts(input int entry);
        real finish_time = (entry + 1 < code_changes) ? code_time[entry + 1] : done_rise;
        if (entry + 1 >= code_changes && done_rises == 0) finish_time = $realtime;
        return finish_time - code_time[entry] >= REF_PERIOD_NS;
    endfunction

    function automatic real trial_length(input int entry);
        return ((entry + 1 < code_changes) ? code_time[entry + 1] : done_rise) - code_time[entry];
    endfunction

    // The trials must be the search path of the final code, MSB first, each
    // lasting two reference periods after the wait for an edge. The first
    // waits two periods more when hold had fallen before the wake, and a
    // stalled one counts a whole window after the reference restarts.
    task automatic check_path(input string name, input bit extra_wait, input int stalled,
                              input real restart_ns);
        int  seen = 0;
        int  late = 0;
        bit  ordered = 1'b1;
        string trace = "";
        for (int entry = 0; entry < code_changes; entry++) begin
            real length;
            real shortest;
            real longest;
            if (!trial_lasts(entry)) continue;
            length   = trial_length(entry);
            shortest = 2.0 * REF_PERIOD_NS;
            longest  = 3.0 * REF_PERIOD_NS;
            if (seen == 0 && extra_wait) begin
                shortest += 2.0 * REF_PERIOD_NS;
                longest  += 2.0 * REF_PERIOD_NS;
            end
            if (seen == stalled) begin
                shortest = restart_ns + 2.0 * REF_PERIOD_NS;
                longest  = restart_ns + 3.0 * REF_PERIOD_NS;
            end
            if (length < shortest - EDGE_SLACK_NS || length > longest + 2.0 * EDGE_SLACK_NS) late++;
            if (seen > 4 || code_seen[entry] != path_trial(int'(code), 4 - seen)) ordered = 1'b0;
            trace = $sformatf("%s %05b:%0.0f", trace, 5'(code_seen[entry]), length);
            seen++;
        end
        check({name, ": trials MSB first"}, ordered && seen == 5,
              $sformatf("code %05b, trial:ns%s", code, trace));
        check({name, ": each trial waits for an edge and counts two periods"}, late == 0
              && seen == 5, $sformatf("%0d off, extra wait %0d", late, extra_wait));
    endtask

    // A wake that must search. The expected codes come from the model at
    // 0.6 V, and a target from 1900 to 2100 must lie in the chosen band.
    task automatic calibrate(input string name, input int target, input bit extra_wait);
        logic [31:0] allowed = expected_codes(target, TUNE_CENTRE);
        bit          finished;
        n = 12'(target);
        wake();
        wait_done(SEARCH_STEPS, finished);
        check({name, ": code"}, finished && allowed[code],
              $sformatf("N=%0d code=%0d %s", target, code, expected_text(allowed)));
        check({name, ": hold falls as done rises"}, finished && done_rises == 1 && slips == 0
              && hold === 1'b0 && hold_rises <= 1,
              $sformatf("done=%b hold=%b slips=%0d %0.2f us", done, hold, slips,
                        (done_rise - wake_time) / 1000.0));
        check_path(name, extra_wait, -1, 0.0);
        if (target >= 1900 && target <= 2100)
            check({name, ": N inside the band at 0.3 to 0.9 V"},
                  finished && band_margin_mhz(int'(code), target) >= 0.0,
                  $sformatf("margin %0.2f MHz", band_margin_mhz(int'(code), target)));
    endtask

    // A wake that must not search: done within a few div8 cycles, the
    // retained code throughout and hold low.
    task automatic quick_wake(input string name, input int kept);
        bit finished;
        wake();
        wait_done(WAKE_STEPS, finished);
        #200;
        check({name, ": no search"}, finished && hold_rises == 0 && hold === 1'b0
              && code_changes == 1, $sformatf("hold rises=%0d code changes=%0d",
                                              hold_rises, code_changes - 1));
        check({name, ": done within six div8 cycles"}, finished && edges_to_done <= 6,
              $sformatf("%0d div8 cycles, %0.1f ns", edges_to_done, done_rise - wake_time));
        check({name, ": retained code"}, code === 5'(kept),
              $sformatf("code=%0d kept=%0d", code, kept));
    endtask

    // clk rises over a 1 us gate must agree with freq within one count, freq
    // with the model's own frequency and div8 with an eighth of clk
    task automatic clock_count(input int band, input real level);
        int  clocks;
        int  divided;
        real mhz;
        real model_mhz = probe.frequency(5'(band), level) / 1.0e6;
        real expected;
        probe_code = 5'(band);
        probe_tune = level;
        probe_en   = 1'b1;
        #(CLOCK_WAKE_NS);
        clocks  = probe_clk_rises;
        divided = probe_div8_rises;
        mhz     = probe_freq;
        #(CLOCK_GATE_NS);
        clocks   = probe_clk_rises - clocks;
        divided  = probe_div8_rises - divided;
        expected = mhz * CLOCK_GATE_NS / 1000.0;
        check($sformatf("clk at code %0d and %0.1f V: count over 1 us against freq", band, level),
              mhz > 0.0 && mhz > model_mhz * (1.0 - 1.0e-9) && mhz < model_mhz * (1.0 + 1.0e-9)
              && real'(clocks) > expected - 1.0 && real'(clocks) < expected + 1.0
              && 8 * divided >= clocks - 8 && 8 * divided <= clocks + 8,
              $sformatf("%0d clk rises, %0d div8 rises, freq %0.3f MHz, model %0.3f MHz",
                        clocks, divided, mhz, model_mhz));
        probe_en = 1'b0;
        #(CLOCK_WAKE_NS);
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        #20;
    endtask

    function automatic bit reset_state();
        return code === 5'b10000 && hold === 1'b1 && done === 1'b0;
    endfunction

    // holds the reference inside the window of the trial with the given
    // index, high from the first rising edge 50 ns into the trial or low
    // from the first falling edge 1.2 us into it; both lie inside the window
    task automatic stall(input string name, input int index, input bit level, output real length);
        real start;
        real restart;
        int  changes;
        wait_trial(index, start);
        if (level) begin
            #(start + EDGE_SLACK_NS - $realtime);
            @(posedge ref_clock);
        end else begin
            #(start + 1200.0 - $realtime);
            @(negedge ref_clock);
        end
        ref_stopped = 1'b1;
        changes = code_changes;
        #(STALL_NS);
        check({name, ": no decision while the reference is still"},
              done === 1'b0 && hold === 1'b1 && slips == 0 && code_changes == changes,
              $sformatf("done=%b hold=%b code changes=%0d", done, hold, code_changes - changes));
        restart = $realtime;
        ref_stopped = 1'b0;
        length = restart - start;
    endtask

    // a search with the reference stalled inside the window of one trial
    task automatic stalled_search(input int index, input bit level, input bit extra_wait);
        logic [31:0] allowed = expected_codes(int'(n), TUNE_CENTRE);
        string       name;
        bit          finished;
        real         length;
        if (level) name = $sformatf("ref high in the bit %0d window", 4 - index);
        else       name = $sformatf("ref low in the bit %0d window", 4 - index);
        wake();
        stall(name, index, level, length);
        wait_done(SEARCH_STEPS, finished);
        check({name, ": code"}, finished && allowed[code],
              $sformatf("N=%0d code=%0d %s", n, code, expected_text(allowed)));
        check({name, ": hold falls as done rises"},
              finished && done_rises == 1 && slips == 0 && hold === 1'b0,
              $sformatf("done=%b hold=%b slips=%0d", done, hold, slips));
        check_path(name, extra_wait, index, length);
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    initial begin : watchdog
        #10ms;
        check("bench finished in time", 1'b0, "stopped at 10 ms");
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin : tests
        bit          finished;
        int          kept;
        int          chosen;
        int          target;
        int          edge_up;
        int          edge_down;
        int          first_dropped;
        int          last_dropped;
        int          misses;
        real         least;
        real         edge_time;
        real         trial_start;
        logic [31:0] allowed;
        logic [31:0] shifted;

        // the model reads its parameter file at time 0
        #1;

        // --------------------------------------------------------------------
        // Reset
        // --------------------------------------------------------------------

        rst_n = 1'b0;
        #1;
        check("rst_n low without a clock", reset_state() && div8_edges == 0,
              $sformatf("code=%b hold=%b done=%b", code, hold, done));
        #20;
        rst_n = 1'b1;
        #20;
        check("rst_n released without a clock", reset_state() && div8_edges == 0,
              $sformatf("code=%b hold=%b done=%b", code, hold, done));

        // --------------------------------------------------------------------
        // First search and the stored N
        // --------------------------------------------------------------------

        calibrate("first wake N=2000", 2000, 1'b0);
        check("first wake N=2000: calibration time", done_rise - wake_time < 20000.0,
              $sformatf("%0.2f us from en to done, limit 20 us", (done_rise - wake_time) / 1000.0));
        kept = int'(code);
        sleep();
        check("power-down keeps the code", code === 5'(kept) && hold === 1'b0 && done === 1'b0,
              $sformatf("code=%0d hold=%b done=%b", code, hold, done));
        quick_wake("second wake N=2000", kept);
        sleep();

        // --------------------------------------------------------------------
        // Across the N range, n changed between wakes
        // --------------------------------------------------------------------

        for (target = 1900; target <= 2100; target += 25) begin
            calibrate($sformatf("N=%0d", target), target, 1'b1);
            sleep();
        end
        quick_wake("N=2100 stored", int'(code));
        sleep();

        // --------------------------------------------------------------------
        // Next to the edges of the band chosen at N=2000
        // --------------------------------------------------------------------

        allowed = expected_codes(2000, TUNE_CENTRE);
        chosen  = 0;
        while (chosen < 31 && !allowed[chosen]) chosen++;
        edge_up   = 2000;
        edge_down = 2000;
        allowed = expected_codes(edge_up, TUNE_CENTRE);
        while (allowed[chosen] && edge_up < 2400) begin
            edge_up++;
            allowed = expected_codes(edge_up, TUNE_CENTRE);
        end
        allowed = expected_codes(edge_down, TUNE_CENTRE);
        while (allowed[chosen] && edge_down > 1600) begin
            edge_down--;
            allowed = expected_codes(edge_down, TUNE_CENTRE);
        end
        $display("band %0d can hold N=%0d to %0d", chosen, edge_down + 1, edge_up - 1);
        for (target = edge_up - 2; target <= edge_up + 1; target++) begin
            calibrate($sformatf("upper edge of band %0d, N=%0d", chosen, target), target, 1'b1);
            sleep();
        end
        for (target = edge_down - 1; target <= edge_down + 2; target++) begin
            calibrate($sformatf("lower edge of band %0d, N=%0d", chosen, target), target, 1'b1);
            sleep();
        end

        // --------------------------------------------------------------------
        // recal as a level
        // --------------------------------------------------------------------

        n = 12'd2000;
        calibrate("N=2000 again", 2000, 1'b1);
        kept = int'(code);
        sleep();
        recal = 1'b1;
        calibrate("recal high at the wake", 2000, 1'b1);
        sleep();
        calibrate("recal still high at the next wake", 2000, 1'b1);
        sleep();
        recal = 1'b0;
        quick_wake("recal low again", kept);
        sleep();
        recal = 1'b1;
        #100;
        recal = 1'b0;
        #100;
        quick_wake("recal pulsed while asleep", kept);
        sleep();

        // --------------------------------------------------------------------
        // Tuning line away from 0.6 V before a repeat search
        // --------------------------------------------------------------------

        // an N whose codes at 0.45 V and at 0.6 V differ, so a count taken
        // before the line has settled back would show
        target = 2000;
        while (target < 2100
               && (expected_codes(target, TUNE_CENTRE) & expected_codes(target, 0.45)) != '0)
            target++;
        shifted = expected_codes(target, 0.45);
        check("an N in range where 0.45 V moves the code", target < 2100,
              $sformatf("N=%0d, at 0.45 V the rule gives {%s}", target, code_list(shifted)));
        // recal forces the search when that N is the one already retained
        recal = 1'b1;
        calibrate($sformatf("N=%0d", target), target, 1'b1);
        recal = 1'b0;
        loop_voltage = 0.45;
        #20000;
        check("loop holds the tuning line at 0.45 V", vtune > 0.449 && vtune < 0.451,
              $sformatf("vtune %0.4f V", vtune));
        sleep();
        recal = 1'b1;
        calibrate($sformatf("repeat search from 0.45 V, N=%0d", target), target, 1'b1);
        recal = 1'b0;
        check("repeat search from 0.45 V: hold to first decision at least four periods",
              hold_rise > wake_time
              && first_decision() - hold_rise >= 4.0 * REF_PERIOD_NS - EDGE_SLACK_NS,
              $sformatf("%0.0f ns", first_decision() - hold_rise));
        loop_voltage = 0.0;
        sleep();
        recal = 1'b1;
        calibrate("N=2000 before the aborts", 2000, 1'b1);
        recal = 1'b0;
        kept = int'(code);
        sleep();

        // --------------------------------------------------------------------
        // en falls during a search
        // --------------------------------------------------------------------

        recal = 1'b1;
        wake();
        wait_trial(2, trial_start);
        #500;
        en = 1'b0;
        recal = 1'b0;
        #1;
        check("abort of a repeat search: retained code and done low at once",
              code === 5'(kept) && done === 1'b0,
              $sformatf("code=%0d kept=%0d done=%b", code, kept, done));
        logging = 1'b0;
        #500;
        check("abort of a repeat search: retained code in power-down", code === 5'(kept),
              $sformatf("code=%0d", code));
        calibrate("wake after the aborted repeat search", 2000, 1'b0);
        sleep();
        quick_wake("wake after the restarted search", kept);
        sleep();

        reset_pulse();
        n = 12'd2050;
        wake();
        wait_trial(3, trial_start);
        #500;
        en = 1'b0;
        #1;
        check("abort before the first result: done low at once", done === 1'b0 && hold === 1'b1,
              $sformatf("done=%b hold=%b code=%05b", done, hold, code));
        sleep();
        calibrate("wake after an aborted first search", 2050, 1'b0);
        kept = int'(code);
        sleep();

        // --------------------------------------------------------------------
        // Reset while calibrated
        // --------------------------------------------------------------------

        rst_n = 1'b0;
        #1;
        check("rst_n in power-down clears the result", reset_state(),
              $sformatf("code=%b hold=%b done=%b", code, hold, done));
        #20;
        rst_n = 1'b1;
        calibrate("search after rst_n with the same n", 2050, 1'b0);
        wait (div8 === 1'b1);
        #0.5;
        rst_n = 1'b0;
        #0.01;
        check("rst_n with div8 running clears at once", reset_state(),
              $sformatf("code=%b hold=%b done=%b", code, hold, done));
        #100;
        check("rst_n held low with en high", reset_state() && div8_edges > 10,
              $sformatf("code=%b hold=%b done=%b", code, hold, done));
        rst_n = 1'b1;
        calibrate("search after rst_n released with en high", 2050, 1'b0);
        sleep();

        // --------------------------------------------------------------------
        // ref high at the wake
        // --------------------------------------------------------------------

        reset_pulse();
        @(posedge ref_clock);
        edge_time = $realtime;
        #200;
        calibrate("wake with ref high", 2000, 1'b0);
        edge_time += REF_PERIOD_NS;
        check("wake with ref high: first window opens on the next rising edge",
              first_decision() - edge_time >= 2.0 * REF_PERIOD_NS
              && first_decision() - edge_time <= 2.0 * REF_PERIOD_NS + EDGE_SLACK_NS,
              $sformatf("first decision %0.1f ns after that edge", first_decision() - edge_time));
        sleep();

        // --------------------------------------------------------------------
        // Reference stalled inside a window
        // --------------------------------------------------------------------

        // The stalls go into windows of bits that the search at N=2000
        // drops, because a count run on through a stall would keep them.
        first_dropped = 0;
        while (first_dropped < 4 && chosen[4 - first_dropped]) first_dropped++;
        last_dropped = 4;
        while (last_dropped > 0 && chosen[4 - last_dropped]) last_dropped--;

        reset_pulse();
        n = 12'd2000;
        stalled_search(first_dropped, 1'b0, 1'b0);
        sleep();
        recal = 1'b1;
        stalled_search(last_dropped, 1'b1, 1'b1);
        recal = 1'b0;
        sleep();

        // --------------------------------------------------------------------
        // N outside 1900 to 2100
        // --------------------------------------------------------------------

        calibrate("N=1800", 1800, 1'b1);
        sleep();
        calibrate("N=2200", 2200, 1'b1);
        sleep();
        calibrate("N=0", 0, 1'b1);
        check("N=0 keeps every bit", code === 5'b11111, $sformatf("code=%05b", code));
        sleep();
        calibrate("N=4095", 4095, 1'b1);
        check("N=4095 keeps no bit", code === 5'b00000, $sformatf("code=%05b", code));
        sleep();

        // --------------------------------------------------------------------
        // Every N of the range against the model
        // --------------------------------------------------------------------

        misses = 0;
        least  = 1.0e9;
        for (target = 1900; target <= 2100; target++) begin
            allowed = expected_codes(target, TUNE_CENTRE);
            if (code_count(allowed) == 0) misses++;
            for (int band = 0; band < 32; band++) begin
                if (!allowed[band]) continue;
                if (band_margin_mhz(band, target) < 0.0) misses++;
                if (band_margin_mhz(band, target) < least) least = band_margin_mhz(band, target);
            end
        end
        check("rule on the model keeps N=1900 to 2100 inside the band", misses == 0,
              $sformatf("%0d misses, least margin %0.2f MHz", misses, least));

        // --------------------------------------------------------------------
        // Full-rate clock of the model
        // --------------------------------------------------------------------

        for (int band = 0; band < 32; band += 31) begin
            clock_count(band, TUNE_LOW);
            clock_count(band, TUNE_HIGH);
        end
        check("model in power-down: clk and div8 low, freq and amp zero",
              probe_clk === 1'b0 && probe_div8 === 1'b0 && probe_freq == 0.0 && probe_amp == 0.0,
              $sformatf("clk=%b div8=%b freq=%0.3f amp=%0.3f", probe_clk, probe_div8, probe_freq,
                        probe_amp));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
