// ----------------------------------------------------------------------------
// model_probe_tb.sv   VCO model values for the unit tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module model_probe_tb;

    logic       en   = 1'b0;
    logic [4:0] code = 5'd0;
    real        vtune = 0.6;
    logic       clk;
    logic       div8;
    real        amp;
    real        freq;

    caytune_vco_model vco (
        .en    (en),
        .code  (code),
        .vtune (vtune),
        .clk   (clk),
        .div8  (div8),
        .amp   (amp),
        .freq  (freq)
    );

    real start;
    real settled;

    initial begin
        #1;

        // frequency and tuning gain of codes 0 and 31
        for (int bits = 0; bits < 32; bits += 31) begin
            for (int millivolts = 300; millivolts <= 900; millivolts += 50)
                $display("probe_freq %0d %.3f %.6f", bits, millivolts / 1000.0,
                         vco.frequency(5'(bits), millivolts / 1000.0) / 1.0e6);
            $display("probe_kvco %0d %.6f", bits,
                     (vco.frequency(5'(bits), 0.599) - vco.frequency(5'(bits), 0.601))
                     / 0.002 / 1.0e6);
            $display("probe_amp %0d %.6f", bits, vco.final_amp(5'(bits), 0.6));
        end

        // div8 rate and envelope at code 0
        code = 5'd0;
        en = 1'b1;
        settled = -1.0;
        while ($realtime < 200.0) begin
            #0.01;
            if (settled < 0.0 && amp >= 0.9 * vco.final_amp(code, vtune)) settled = $realtime - 1.0;
        end
        $display("probe_settle %.4f", settled);
        @(posedge div8) start = $realtime;
        repeat (100) @(posedge div8);
        $display("probe_div8 %.6f", 100.0 / ($realtime - start) * 1.0e3);
        $display("probe_end");
        $finish;
    end

endmodule
