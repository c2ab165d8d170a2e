// ----------------------------------------------------------------------------
// caytune_cal_tb.sv   Self-checking calibration bench with behavioural VCO
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module caytune_cal_tb;

    `include "bench_checks.svh"

    // ------------------------------------------------------------------------
    // Model constants
    // ------------------------------------------------------------------------

    localparam real BAND_TOP_MHZ  = 2270.0;
    localparam real BAND_STEP_MHZ = 16.5;
    localparam real KVCO_MHZ_V    = 150.0;
    localparam real TUNE_TAU_NS   = 300.0;
    localparam real VCO_START_NS  = 5.0;
    localparam real COUNT_MARGIN  = 0.1;
    localparam int  WINDOW_LOG    = 64;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic        refclk = 1'b0;
    logic        div8   = 1'b0;
    logic        rst_n  = 1'b1;
    logic        en     = 1'b0;
    logic        recal  = 1'b0;
    logic [11:0] n      = 12'd2000;
    logic [4:0]  code;
    logic        hold;
    logic        done;
    logic [6:0]  twin_out;

    caytune_cal dut (
        .\ref  (refclk),
        .div8  (div8),
        .rst_n (rst_n),
        .en    (en),
        .recal (recal),
        .n     (n),
        .code  (code),
        .hold  (hold),
        .done  (done)
    );

    // the d_cosim wrapper runs alongside and must agree at every moment
    caytune_cal_cosim twin (
        .in  ({n, recal, en, rst_n, div8, refclk}),
        .out (twin_out)
    );

    // ------------------------------------------------------------------------
    // Behavioural VCO, tuning line and reference
    // ------------------------------------------------------------------------

    real ref_period   = 1000.0;
    bit  ref_stopped  = 1'b0;
    real vtune        = 0.6;
    real loop_voltage = 0.6;

    function automatic real band_mhz(input int band);
        return BAND_TOP_MHZ - BAND_STEP_MHZ * band;
    endfunction

    function automatic real vco_mhz();
        return band_mhz(int'(code)) + KVCO_MHZ_V * (vtune - 0.6);
    endfunction

    // div8 exists only while en keeps the VCO running
    always begin
        wait (en === 1'b1);
        #(VCO_START_NS);
        while (en === 1'b1) #(4000.0 / vco_mhz()) div8 = ~div8;
        div8 = 1'b0;
    end

    // hold pulls the tuning line back to 0.6 V, otherwise the loop owns it
    always #1 begin
        if (hold === 1'b1) vtune = 0.6 + (vtune - 0.6) * $exp(-1.0 / TUNE_TAU_NS);
        else               vtune = loop_voltage;
    end

    always #(ref_period / 2.0) if (!ref_stopped) refclk = ~refclk;

    // ------------------------------------------------------------------------
    // Probes
    // ------------------------------------------------------------------------

    // The gate-level netlist keeps the flop names but not the parameters, so
    // the state codes are repeated here and checked against the RTL's.
    localparam logic [3:0] STATE_WAIT   = 4'b0010;
    localparam logic [3:0] STATE_COUNT  = 4'b0100;
    localparam logic [3:0] STATE_START  = 4'b0101;
    localparam logic [3:0] STATE_DECIDE = 4'b0110;
    localparam logic [3:0] STATE_WRITE  = 4'b1010;
    localparam logic [3:0] STATE_SEAL   = 4'b1100;

    wire probe_start  = dut.state == STATE_START;
    wire probe_wait   = dut.state == STATE_WAIT;
    wire probe_count  = dut.state == STATE_COUNT;
    wire probe_decide = dut.state == STATE_DECIDE;
    wire probe_write  = dut.state == STATE_WRITE;
    wire probe_seal   = dut.state == STATE_SEAL;

    // an edge that the sequencer acts on
    wire probe_edge = (probe_wait | probe_count) & dut.ref_sync[1] & ~dut.ref_last;

    real window_start [WINDOW_LOG];
    real window_end   [WINDOW_LOG];
    int  window_count [WINDOW_LOG];
    int  window_limit [WINDOW_LOG];
    int  window_code  [WINDOW_LOG];
    int  windows      = 0;
    int  window_opens = 0;
    int  starts       = 0;
    int  hold_rises   = 0;
    int  search_slips = 0;
    int  div8_edges   = 0;
    real div8_period  = 4.0;
    real div8_last    = 0.0;
    real hold_rise    = 0.0;
    real done_rise    = 0.0;
    real wake_time    = 0.0;
    real decide_time  = 0.0;
    real write_time   = 0.0;
    real seal_time    = 0.0;
    real quiet_until  = 0.0;
    int  early_edges  = 0;

    // The bench counts the div8 cycles of each window itself. The logic's
    // counter starts each window at 1023 - limit, which gives the limit
    // that it used.
    int window_cycles = 0;

    always @(posedge div8) begin
        if (probe_count === 1'b1) window_cycles++;
    end

    // the counter settles in the same region as the state, so read later
    always @(posedge probe_count) begin
        window_cycles = 0;
        window_opens++;
        #0.001;
        if (windows < WINDOW_LOG) begin
            window_start[windows] = $realtime - 0.001;
            window_code[windows]  = int'(code);
            window_limit[windows] = 1023 - int'(dut.count[9:0]);
        end
    end

    always @(posedge probe_decide) begin
        decide_time = $realtime;
        #0.001;
        if (windows < WINDOW_LOG) begin
            window_end[windows]   = decide_time;
            window_count[windows] = window_cycles;
        end
        windows++;
    end

    always @(posedge probe_start) starts++;
    always @(posedge probe_write) write_time = $realtime;
    always @(posedge probe_seal)  seal_time  = $realtime;

    always @(posedge hold) begin
        hold_rises++;
        hold_rise = $realtime;
    end

    always @(posedge done) done_rise = $realtime;

    always @(posedge div8) begin
        div8_edges++;
        div8_period = $realtime - div8_last;
        div8_last   = $realtime;
    end

    always @(posedge div8) begin
        #0.001;
        if (dut.searching && (hold !== 1'b1 || done !== 1'b0)) search_slips++;
        if (probe_edge && $realtime < quiet_until)             early_edges++;
    end

    // ------------------------------------------------------------------------
    // Unknown outputs and wrapper agreement
    // ------------------------------------------------------------------------

    bit watch            = 1'b0;
    int unknown_outputs  = 0;
    int twin_mismatches  = 0;

    // Icarus misreports the unknown test of SystemVerilog in delayed
    // processes, so X and Z are found through the reduction XOR instead.
    function automatic bit unknown(input logic [6:0] value);
        return (^value) === 1'bx;
    endfunction

    always @(code or hold or done or twin_out or en or rst_n) begin
        #0.001;
        if (watch && unknown({done, hold, code}))     unknown_outputs++;
        if (watch && twin_out !== {done, hold, code}) twin_mismatches++;
    end

    always #10 if (watch && unknown({done, hold, code})) unknown_outputs++;

    // ------------------------------------------------------------------------
    // Reference model of the search
    // ------------------------------------------------------------------------

    // A window holds floor or ceil of the ideal cycle count, depending on
    // where the reference edges fall between div8 edges.
    function automatic real ideal_count(input int band, input real period);
        return band_mhz(band) / 8.0 * 2.0 * period / 1000.0;
    endfunction

    function automatic int count_low(input int band, input real period);
        return $rtoi(ideal_count(band, period) - COUNT_MARGIN);
    endfunction

    function automatic int count_high(input int band, input real period);
        automatic real cycles = ideal_count(band, period) + COUNT_MARGIN;
        return $rtoi(cycles) + ((cycles > $rtoi(cycles)) ? 1 : 0);
    endfunction

    // the offset is held at one count, 4, below N = 1024
    function automatic int threshold_of(input int target);
        automatic int offset = target / 256 + target / 1024;
        if (offset < 4) offset = 4;
        return target > offset ? target - offset : 0;
    endfunction

    function automatic int limit_of(input int target);
        return threshold_of(target) / 4;
    endfunction

    // every code the search can end on, over all decisions a window allows
    function automatic logic [31:0] expected_codes(input int target, input real period);
        automatic logic [31:0] allowed = '0;
        automatic int          limit   = limit_of(target);
        for (int path = 0; path < 32; path++) begin
            automatic int trial    = 16;
            automatic bit possible = 1'b1;
            for (int position = 4; position >= 0; position--) begin
                automatic bit keep = path[position];
                if (keep && count_high(trial, period) <= limit) possible = 1'b0;
                if (!keep && count_low(trial, period) > limit)  possible = 1'b0;
                if (!keep)        trial = trial & ~(1 << position);
                if (position > 0) trial = trial | (1 << (position - 1));
            end
            if (possible) allowed[trial] = 1'b1;
        end
        return allowed;
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic reset_pulse();
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        #20;
    endtask

    // the old half period must run out before the new one takes over
    task automatic set_reference(input real period);
        automatic real previous = ref_period;
        ref_period = period;
        #(2.0 * (previous > period ? previous : period));
    endtask

    task automatic sleep();
        en = 1'b0;
        #300;
    endtask

    task automatic wake();
        windows      = 0;
        window_opens = 0;
        starts       = 0;
        hold_rises   = 0;
        search_slips = 0;
        div8_edges   = 0;
        wake_time    = $realtime;
        en           = 1'b1;
    endtask

    task automatic wait_done(input real timeout_ns, output bit finished);
        finished = 1'b0;
        for (int step = 0; step < $rtoi(timeout_ns); step++) begin
            if (done === 1'b1) begin
                finished = 1'b1;
                break;
            end
            #1;
        end
    endtask

    task automatic wait_windows(input int target, input real timeout_ns);
        for (int step = 0; step < $rtoi(timeout_ns) && windows < target; step++) #1;
    endtask

    function automatic real search_timeout();
        return 40.0 * ref_period + 2000.0;
    endfunction

    // each window's count against the rule, with the kept bit read from the
    // trial of the next window or from the final code
    function automatic bit decisions_right(input int target, input int first, input int last);
        automatic bit right = (last < windows && last < WINDOW_LOG - 1);
        for (int window = first; window <= last && right; window++) begin
            automatic int after = (window + 1 < windows) ? window_code[window + 1] : int'(code);
            automatic bit kept  = after[4 - window % 5];
            automatic bit rule  = 4 * window_count[window] > threshold_of(target);
            if (kept != rule) right = 1'b0;
        end
        return right;
    endfunction

    // one wake that must run a full search and end on an allowed code
    task automatic search(input string name, input int target, input real period);
        automatic logic [31:0] allowed;
        automatic bit          finished;
        automatic bit          in_set;
        n = 12'(target);
        set_reference(period);
        allowed = expected_codes(target, period);
        wake();
        wait_done(search_timeout(), finished);
        #1;
        in_set = finished && !unknown({2'b00, code}) && allowed[code];
        check({name, " code"}, in_set,
              $sformatf("N=%0d ref=%0.0f ns code=%0d expected {%s}", target, period,
                        code, code_list(allowed)));
        check({name, " completion"}, finished && hold === 1'b0 && done === 1'b1 && starts >= 1,
              $sformatf("done=%b hold=%b searches=%0d %0.2f us", done, hold, starts,
                        (done_rise - wake_time) / 1000.0));
        check({name, " hold high and done low while searching"},
              search_slips == 0 && hold_rises <= 1,
              $sformatf("%0d slips", search_slips));
        check({name, " decisions follow 4 x count > N - offset"},
              windows == 5 && decisions_right(target, 0, 4), $sformatf("%0d windows", windows));
    endtask

    // wake with the same n and no recal: no search, done within a few cycles
    task automatic quick_wake(input string name, input int kept_code);
        automatic bit finished;
        wake();
        wait_done(200.0, finished);
        #50;
        check({name, " no search"}, finished && starts == 0 && hold_rises == 0 && hold === 1'b0,
              $sformatf("searches=%0d hold rises=%0d", starts, hold_rises));
        check({name, " done within a few div8 cycles"},
              finished && (done_rise - wake_time) < VCO_START_NS + 8.0 * div8_period,
              $sformatf("%0.1f ns", done_rise - wake_time));
        check({name, " retained code"}, code === 5'(kept_code),
              $sformatf("code=%0d kept=%0d", code, kept_code));
    endtask

    // drop en a little before or after the div8 edge that ends a state
    task automatic abort_at_edge(input bit at_seal, input real offset_ns, output bit seen);
        automatic real entry;
        seen = 1'b0;
        for (int step = 0; step < 2 * $rtoi(search_timeout()) && !seen; step++) begin
            #0.5;
            seen = at_seal ? probe_seal : probe_write;
        end
        entry = at_seal ? seal_time : write_time;
        if (seen) #(entry + div8_period + offset_ns - $realtime);
        en = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------

    initial begin : watchdog
        #5ms;
        check("bench finished in time", 1'b0, "stopped at 5 ms");
        $display("%0d passed, %0d failed", passed, failed);
        $stop(0);
    end

`ifndef GATE
    initial begin : state_codes
        if (dut.WAIT !== STATE_WAIT || dut.COUNT !== STATE_COUNT || dut.START !== STATE_START
            || dut.DECIDE !== STATE_DECIDE || dut.WRITE !== STATE_WRITE
            || dut.SEAL !== STATE_SEAL)
            check("bench state codes match the RTL", 1'b0, "codes differ");
    end
`endif

    initial begin : tests
        bit          finished;
        real         length;
        real         lag;
        real         edge_time;
        int          slips;
        logic [31:0] allowed;
        int          release_index;
        real         release_offset [6];

        // Reset, no clock
        #10;
        reset_pulse();
        watch = 1'b1;
        check("reset without a clock", code === 5'b10000 && hold === 1'b1 && done === 1'b0
              && div8_edges == 0, $sformatf("code=%b hold=%b done=%b", code, hold, done));

        // First search after reset, 10 MHz reference
        search("search N=185 at 10 MHz", 185, 100.0);
        check("first decision after reset", windows > 0
              && (window_end[0] - wake_time) < 450.0,
              $sformatf("%0.0f ns", window_end[0] - wake_time));
        check("offset of one count at N=185: a count of 46 keeps a bit",
              windows > 0 && window_limit[0] == 45, $sformatf("limit %0d", window_limit[0]));
        check("no settling wait after reset", windows > 0
              && (window_start[0] - wake_time) < 100.0 + 12.0 * div8_period,
              $sformatf("first count %0.0f ns after wake", window_start[0] - wake_time));
        sleep();

        // Normal search, 1 MHz reference
        reset_pulse();
        search("search N=2000 at 1 MHz", 2000, 1000.0);
        check("calibration time at N=2000", (done_rise - wake_time) < 20000.0,
              $sformatf("%0.2f us", (done_rise - wake_time) / 1000.0));
        sleep();

        // Bands near the decision point
        search("band 13 kept near its threshold N=2052", 2052, 1000.0);
        sleep();
        search("band 13 dropped near its threshold N=2068", 2068, 1000.0);
        sleep();

        // Retained code
        quick_wake("second wake with the same n", 12);
        en = 1'b0;
        #1;
        check("en low drops done and keeps the code", done === 1'b0 && hold === 1'b0
              && code === 5'd12, $sformatf("code=%0d hold=%b done=%b", code, hold, done));
        #300;

        // recal
        recal = 1'b1;
        search("recal", 2068, 1000.0);
        recal = 1'b0;
        sleep();
        quick_wake("wake after recal", 12);
        sleep();

        // rst_n clears a calibration without a clock
        reset_pulse();
        check("rst_n clears the calibration", code === 5'b10000 && hold === 1'b1
              && done === 1'b0, $sformatf("code=%b hold=%b done=%b", code, hold, done));
        search("search with the same n after rst_n", 2068, 1000.0);
        sleep();

        // New n
        search("new n=1950", 1950, 1000.0);
        sleep();

        // Settling wait when hold rises again
        loop_voltage = 0.85;
        #2000;
        search("repeat search after hold had fallen", 2000, 1000.0);
        check("two reference periods between hold rise and first count", windows > 0
              && (window_start[0] - hold_rise) >= 2.0 * ref_period,
              $sformatf("%0.0f ns", window_start[0] - hold_rise));
        loop_voltage = 0.6;
        sleep();

        // Abort before the first calibration
        reset_pulse();
        n = 12'd2000;
        wake();
        wait_windows(2, search_timeout());
        #20;
        en = 1'b0;
        #1;
        check("abort drops done at once", done === 1'b0 && hold === 1'b1,
              $sformatf("done=%b hold=%b", done, hold));
        check("abort shows the trial register", code[2:0] === 3'b100,
              $sformatf("code=%b after two decisions", code));
        #300;
        search("search after an abort", 2000, 1000.0);
        check("aborted search restarts from 10000", windows > 0 && window_code[0] == 16,
              $sformatf("first trial %b", 5'(window_code[0])));
        sleep();

        // Abort of a repeat search keeps the retained code and N
        recal = 1'b1;
        wake();
        wait_windows(2, search_timeout());
        en    = 1'b0;
        recal = 1'b0;
        #300;
        check("aborted recal keeps the retained code", code === 5'd16 && hold === 1'b1
              && done === 1'b0, $sformatf("code=%0d hold=%b done=%b", code, hold, done));
        search("aborted recal searches again", 2000, 1000.0);
        check("repeat after abort restarts from 10000", windows > 0 && window_code[0] == 16,
              $sformatf("first trial %b", 5'(window_code[0])));
        sleep();
        quick_wake("stored N intact after aborted recal", 16);
        sleep();

        // en rises while ref is high
        reset_pulse();
        n = 12'd2000;
        set_reference(1000.0);
        @(posedge refclk);
        edge_time   = $realtime;
        quiet_until = edge_time + ref_period;
        early_edges = 0;
        #200;
        wake();
        wait_windows(1, search_timeout());
        check("wake with ref high: no edge before the next rising edge", early_edges == 0,
              $sformatf("%0d edges", early_edges));
        length = window_end[0] - window_start[0];
        lag    = window_start[0] - edge_time;
        lag    = lag - ref_period * $floor(lag / ref_period);
        check("wake with ref high: window of two periods",
              length > 2.0 * ref_period - div8_period && length < 2.0 * ref_period + div8_period,
              $sformatf("%0.2f ns, div8 period %0.2f ns", length, div8_period));
        check("wake with ref high: window starts on a rising edge",
              window_start[0] - wake_time > 200.0 && lag < 5.0 * div8_period,
              $sformatf("%0.1f ns after the edge", lag));
        check("wake with ref high: count", window_count[0] >= count_low(16, ref_period)
              && window_count[0] <= count_high(16, ref_period),
              $sformatf("count=%0d ideal=%0.2f", window_count[0], ideal_count(16, ref_period)));
        wait_done(search_timeout(), finished);
        sleep();

        // n changes during a search, before the window where 2000 and 1870
        // decide bit 3 differently
        reset_pulse();
        n = 12'd2000;
        allowed = expected_codes(1870, 1000.0);
        wake();
        wait_windows(1, search_timeout());
        n = 12'd1870;
        wait_done(2.0 * search_timeout(), finished);
        #1;
        check("n change: first pass uses the captured n", decisions_right(2000, 0, 3)
              && window_limit[0] == limit_of(2000) && window_limit[4] == limit_of(2000),
              $sformatf("limits %0d and %0d", window_limit[0], window_limit[4]));
        check("n change: searched again before done", finished && starts == 2 && windows == 10
              && window_limit[5] == limit_of(1870),
              $sformatf("searches=%0d windows=%0d", starts, windows));
        check("n change: code for the new n", finished && allowed[code],
              $sformatf("code=%0d expected {%s}", code, code_list(allowed)));
        sleep();
        quick_wake("n change: new n stored", int'(code));
        sleep();

        // Abort on the write edge and around the seal edge
        n = 12'd2000;
        wake();
        abort_at_edge(1'b0, -0.05, finished);
        #1;
        check("abort before the write edge leaves calibrated low",
              finished && dut.calibrated === 1'b0 && done === 1'b0,
              $sformatf("write state seen=%b calibrated=%b", finished, dut.calibrated));
        #300;
        search("search after abort at the write edge", 2000, 1000.0);
        sleep();

        n = 12'd2068;
        wake();
        abort_at_edge(1'b1, -0.05, finished);
        #1;
        check("abort before the seal edge leaves calibrated low",
              finished && dut.calibrated === 1'b0 && done === 1'b0,
              $sformatf("seal state seen=%b calibrated=%b", finished, dut.calibrated));
        #300;
        search("search after abort at the seal edge", 2068, 1000.0);
        sleep();

        n = 12'd2052;
        wake();
        abort_at_edge(1'b1, 0.05, finished);
        #1;
        check("abort after the seal edge keeps the result",
              finished && dut.calibrated === 1'b1 && done === 1'b0 && code === 5'd13,
              $sformatf("seal state seen=%b calibrated=%b code=%0d", finished, dut.calibrated,
                        code));
        #300;
        quick_wake("wake after abort past the seal edge", 13);
        sleep();

        // rst_n released while en is high and div8 runs
        release_offset = '{0.0, 0.01, 1.0, 2.0, 3.0, -0.01};
        n       = 12'd185;
        allowed = expected_codes(185, 100.0);
        set_reference(100.0);
        for (release_index = 0; release_index < 6; release_index++) begin
            rst_n = 1'b0;
            wake();
            #100;
            @(posedge div8);
            if (release_offset[release_index] < 0.0) #(div8_period + release_offset[release_index]);
            else                                     #(release_offset[release_index]);
            rst_n = 1'b1;
            windows = 0;
            starts  = 0;
            @(posedge div8);
            #0.001;
            slips = (code !== 5'b10000 || hold !== 1'b1 || done !== 1'b0) ? 1 : 0;
            @(posedge div8);
            #0.001;
            if (code !== 5'b10000 || hold !== 1'b1 || done !== 1'b0) slips++;
            wait_done(search_timeout(), finished);
            #1;
            check($sformatf("rst_n released with en high, offset %0.2f ns",
                            release_offset[release_index]),
                  slips == 0 && finished && starts == 1 && allowed[code],
                  $sformatf("code=%0d expected {%s} searches=%0d", code, code_list(allowed),
                            starts));
        end
        sleep();

        // Reference stalled low inside the bit 3 window, long enough for
        // the counter to saturate, then restarted
        reset_pulse();
        n       = 12'd2000;
        allowed = expected_codes(2000, 1000.0);
        set_reference(1000.0);
        wake();
        wait_windows(1, search_timeout());
        for (int step = 0; step < 2000 && probe_count !== 1'b1; step++) #1;
        #500;
        @(negedge refclk);
        ref_stopped = 1'b1;
        #12000;
        check("ref stalled: no result during the stall",
              done === 1'b0 && hold === 1'b1 && search_slips == 0 && windows == 1,
              $sformatf("done=%b hold=%b windows=%0d", done, hold, windows));
        ref_stopped = 1'b0;
        wait_done(search_timeout(), finished);
        #1;
        check("ref stalled: code after the restart", finished && allowed[code],
              $sformatf("code=%0d expected {%s}", code, code_list(allowed)));
        check("ref stalled: saturated window opened again", finished && windows == 5
              && window_opens == 6 && decisions_right(2000, 0, 4),
              $sformatf("%0d windows decided, %0d opened", windows, window_opens));
        check("ref stalled: hold high and done low until the end", search_slips == 0,
              $sformatf("%0d slips", search_slips));
        sleep();

        // n outside 1900 to 2100
        search("n=1500 below the range", 1500, 1000.0);
        check("n=1500 saturates at 31", code === 5'd31, $sformatf("code=%0d", code));
        sleep();
        search("n=2600 above the range", 2600, 1000.0);
        check("n=2600 saturates at 0", code === 5'd0, $sformatf("code=%0d", code));
        sleep();
        search("n=0", 0, 1000.0);
        sleep();
        search("n=4095", 4095, 1000.0);
        sleep();
        recal = 1'b1;
        search("n=4095 with a 250 kHz reference, counts past the limit", 4095, 4000.0);
        recal = 1'b0;
        check("bit 10 holds past the limit", code === 5'd31, $sformatf("code=%0d", code));
        sleep();

        // Unknown outputs
        check("no unknown output after reset and in power-down", unknown_outputs == 0,
              $sformatf("%0d unknown samples", unknown_outputs));
        check("d_cosim wrapper matches the core", twin_mismatches == 0,
              $sformatf("%0d mismatches", twin_mismatches));

        $display("failures = %0d", failed);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
