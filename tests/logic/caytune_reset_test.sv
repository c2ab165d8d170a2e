// ----------------------------------------------------------------------------
// caytune_reset_test.sv   Unknown logic outputs around rst_n
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// One power-up of the logic: rst_n starts unknown, is pulled low and
// released, and is pulsed again once the logic has run for a while.
module caytune_reset_case #(
    parameter bit EN_HIGH = 1'b0,
    parameter bit CLOCKED = 1'b0
);

    localparam real HALF_PERIOD_NS = 2.0;
    localparam int  BITS           = 7;

    logic        refclk = 1'b0;
    logic        div8   = 1'b0;
    logic        rst_n;
    logic        en;
    logic        recal  = 1'b0;
    logic [11:0] n      = 12'd2000;
    logic [4:0]  code;
    logic        hold;
    logic        done;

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

    // Rising div8 edges fall at 2 + 4k ns, so every rst_n change below is
    // 0.5 ns after one edge and each sample 0.01 ns after the change.
    initial if (CLOCKED) forever #(HALF_PERIOD_NS) div8 = ~div8;

    always #250 refclk = ~refclk;

    int unknown  = 0;
    int samples  = 0;
    bit finished = 1'b0;

    // bitwise, since a reduction hides a Z next to an X
    task automatic sample(input string moment);
        logic [BITS-1:0] outputs = {done, hold, code};
        int              count   = 0;
        for (int index = 0; index < BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        unknown += count;
        samples++;
        $display("en=%b div8 %s, %s: code=%b hold=%b done=%b, %0d unknown",
                 EN_HIGH, CLOCKED ? "running" : "still", moment, code, hold, done, count);
    endtask

    initial begin
        en = EN_HIGH;

        // power-up
        #10.5;
        rst_n = 1'b0;
        #0.01;
        sample("rst_n falls at power-up");
        #23.99;
        sample("rst_n held low");
        #4.0;
        rst_n = 1'b1;
        #0.01;
        sample("rst_n released");

        // again after running
        #99.99;
        rst_n = 1'b0;
        #0.01;
        sample("rst_n falls after running");
        #19.99;
        rst_n = 1'b1;
        #0.01;
        sample("rst_n released after running");
        finished = 1'b1;
    end

endmodule

module caytune_reset_test;

    caytune_reset_case #(.EN_HIGH(1'b0), .CLOCKED(1'b0)) asleep_still ();
    caytune_reset_case #(.EN_HIGH(1'b1), .CLOCKED(1'b0)) awake_still ();
    caytune_reset_case #(.EN_HIGH(1'b0), .CLOCKED(1'b1)) asleep_clocked ();
    caytune_reset_case #(.EN_HIGH(1'b1), .CLOCKED(1'b1)) awake_clocked ();

    initial begin
        #1000;
        if (!(asleep_still.finished && awake_still.finished && asleep_clocked.finished
              && awake_clocked.finished)) begin
            $display("reset test stopped before its last sample");
            $finish;
        end
        $display("samples = %0d", asleep_still.samples + awake_still.samples
                 + asleep_clocked.samples + awake_clocked.samples);
        $display("unknown_outputs = %0d", asleep_still.unknown + awake_still.unknown
                 + asleep_clocked.unknown + awake_clocked.unknown);
        $finish;
    end

endmodule
