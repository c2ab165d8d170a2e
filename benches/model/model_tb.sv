// ----------------------------------------------------------------------------
// model_tb.sv   VCO model figures and calibration with the logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module caytune_model_tb;

    localparam real REF_PERIOD = 1000.0;
    localparam real TARGET_MHZ = 2000.0;
    localparam int  N_TARGET   = 2000;
    localparam int  N_LOW      = 1900;
    localparam int  N_HIGH     = 2100;
    localparam real CAL_LIMIT  = 40000.0;

    // ------------------------------------------------------------------------
    // Model, logic and reference
    // ------------------------------------------------------------------------

    logic        en        = 1'b0;
    logic        rst_n     = 1'b1;
    logic        by_logic  = 1'b0;
    logic [4:0]  set_code  = 5'd0;
    real         set_tune  = 0.6;
    logic        refclk    = 1'b0;
    logic [11:0] n         = 12'(N_TARGET);
    real         ref_phase = 0.0;

    logic [4:0]  code;
    logic [4:0]  cal_code;
    logic        hold;
    logic        done;
    logic        clk;
    logic        div8;
    real         vtune;
    real         amp;
    real         freq;

    assign code  = by_logic ? cal_code : set_code;
    assign vtune = (by_logic && hold) ? 0.6 : set_tune;

    caytune_vco_model vco (
        .en    (en),
        .code  (code),
        .vtune (vtune),
        .clk   (clk),
        .div8  (div8),
        .amp   (amp),
        .freq  (freq)
    );

    caytune_cal cal (
        .\ref  (refclk),
        .div8  (div8),
        .rst_n (rst_n),
        .en    (en),
        .recal (1'b0),
        .n     (n),
        .code  (cal_code),
        .hold  (hold),
        .done  (done)
    );

    // code, hold and done of the calibration at N = 2000, for the datasheet
    logic tracing = 1'b0;
    real  traced  = 0.0;

    always @(code or hold or done or en) begin
        if (tracing && en)
            $display("model_trace %.3f %0d %0d %0d %.3f", $realtime - traced, code, hold, done,
                     en ? vco.frequency(code, vtune) / 1.0e6 : 0.0);
    end

    initial begin
        #(ref_phase);
        forever #(REF_PERIOD / 2.0) refclk = ~refclk;
    end

    // ------------------------------------------------------------------------
    // Measurements
    // ------------------------------------------------------------------------

    // tank frequency from 256 div8 periods, once the oscillator runs
    task automatic measure(input logic [4:0] bits, input real tune, output real hertz);
        real start;
        set_code = bits;
        set_tune = tune;
        en = 1'b1;
        repeat (4) @(posedge div8);
        start = $realtime;
        repeat (256) @(posedge div8);
        hertz = 8.0 * 256.0 / ($realtime - start) * 1.0e9;
        en = 1'b0;
        #5;
    endtask

    // enable to the envelope's last entry into 10 % of its final value
    task automatic settle(input logic [4:0] bits, output real nanoseconds);
        real started;
        real final_value;
        set_code = bits;
        set_tune = 0.6;
        en = 1'b1;
        started = $realtime;
        final_value = vco.final_amp(bits, 0.6);
        nanoseconds = -1.0;
        while ($realtime - started < 500.0) begin
            #0.05;
            if (nanoseconds < 0.0 && amp >= 0.9 * final_value)
                nanoseconds = $realtime - started;
        end
        en = 1'b0;
        #5;
    endtask

    // tuning voltage that gives a frequency in one band, by bisection
    function automatic real tune_for(input logic [4:0] bits, input real hertz);
        real low  = 0.0;
        real high = 1.2;
        for (int step = 0; step < 40; step++) begin
            real middle = 0.5 * (low + high);
            if (vco.frequency(bits, middle) > hertz) low = middle;
            else                                     high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // reset, wake with the logic in charge and wait for done
    task automatic calibrate(input int target, output real nanoseconds);
        real started;
        en       = 1'b0;
        by_logic = 1'b1;
        n        = 12'(target);
        rst_n    = 1'b0;
        #20 rst_n = 1'b1;

        // en rises at a set phase of ref, which moves with N over the sweep
        @(posedge refclk);
        #(137.0 + 0.37 * real'(target % 997));
        traced = $realtime;
        en = 1'b1;
        started = $realtime;
        nanoseconds = -1.0;
        while ($realtime - started < CAL_LIMIT && !done) #1;
        if (done) nanoseconds = $realtime - started;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    real hertz;
    real above;
    real below;
    real nanoseconds;
    int  misses;

    initial begin
        #1;

        // frequency and amplitude of every code at 0.6 V
        for (int bits = 0; bits < 32; bits++) begin
            measure(5'(bits), 0.6, hertz);
            $display("model_freq %0d %.6f", bits, hertz / 1.0e6);
            $display("model_amp %0d %.6f", bits, vco.final_amp(5'(bits), 0.6));
        end

        // Tuning gain at 0.6 V, codes 0 and 31. The step is kept small
        // because the cubic's slope moves within 10 mV of a level.
        for (int bits = 0; bits < 32; bits += 31) begin
            measure(5'(bits), 0.598, above);
            measure(5'(bits), 0.602, below);
            $display("model_kvco %0d %.6f", bits, (above - below) / 0.004 / 1.0e6);
        end

        // start-up, codes 0 and 31
        settle(5'd0, nanoseconds);
        $display("model_settle 0 %.4f", nanoseconds);
        settle(5'd31, nanoseconds);
        $display("model_settle 31 %.4f", nanoseconds);

        // calibration at N = 2000
        tracing = 1'b1;
        calibrate(N_TARGET, nanoseconds);
        tracing = 1'b0;
        $display("model_cal %0d %0d %.4f %.6f", N_TARGET, cal_code, nanoseconds / 1000.0,
                 tune_for(cal_code, TARGET_MHZ * 1.0e6));

        // every N of the synthesizer
        misses = 0;
        for (int target = N_LOW; target <= N_HIGH; target++) begin
            calibrate(target, nanoseconds);
            above = vco.frequency(cal_code, 0.3) / 1.0e6;
            below = vco.frequency(cal_code, 0.9) / 1.0e6;
            if (nanoseconds < 0.0 || real'(target) > above || real'(target) < below) begin
                misses++;
                $display("model_sweep_miss %0d %0d %.3f %.3f", target, cal_code, below, above);
            end
        end
        $display("model_sweep %0d %0d", N_HIGH - N_LOW + 1, misses);
        $display("model_end");
        $finish;
    end

endmodule
