// ----------------------------------------------------------------------------
// caytune_vco_model.sv   Real-number model of the Caytune VCO
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

module caytune_vco_model #(
    parameter string PARAMS = "caytune_vco_model.params"
) (
    input  logic       en,
    input  logic [4:0] code,
    input  real        vtune,
    output logic       clk,
    output logic       div8,
    output real        amp,
    output real        freq
);

    localparam int  LEVELS = 5;
    localparam real PI     = 3.14159265358979;
    localparam real SLACK  = 1.0e-4;

    // Curves: the tank at code 0 (fixed capacitance, load and varactor),
    // the step of each bit, and what code 31 holds beyond its five bits
    localparam int  ZERO        = 0;
    localparam int  STEP        = 1;
    localparam int  INTERACTION = 6;
    localparam int  CURVES      = 7;

    // ------------------------------------------------------------------------
    // Parameters of one corner
    // ------------------------------------------------------------------------

    real inductance;                     // differential, H
    real series_r;                       // inductor series resistance, ohm
    real level      [LEVELS];            // tuning levels of the fit, V
    real curves     [CURVES][LEVELS];    // capacitance curves against vtune, F
    real tail_base;                      // tail current with b4..b2 low, A
    real tail_step;                      // current per unit of code[4:2], A
    real loss_zero;                      // tank loss besides the inductor, S
    real loss_bit   [5];                 // loss that each bit adds, S
    real tau_zero;                       // envelope time constant at code 0, ns
    real tau_full;                       // and at code 31, ns
    real start_amp;                      // envelope at en, V
    real buffer_amp;                     // least envelope that clocks the buffer, V

    // monotone cubic slopes, set once the tables are read
    real slope      [CURVES][LEVELS];
    real share      [5];

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    task automatic read_levels(input integer file);
        integer got;
        for (int j = 0; j < LEVELS; j++) begin
            got = $fscanf(file, "%f", level[j]);
            if (got != 1) $fatal(1, "caytune_vco_model: short level list");
        end
    endtask

    task automatic read_curve(input integer file, input int index);
        integer got;
        real    value;
        for (int j = 0; j < LEVELS; j++) begin
            got = $fscanf(file, "%f", value);
            if (got != 1) $fatal(1, "caytune_vco_model: short table");
            curves[index][j] = value;
        end
    endtask

    task automatic read_value(input integer file, output real value);
        integer got;
        got = $fscanf(file, "%f", value);
        if (got != 1) $fatal(1, "caytune_vco_model: missing value");
    endtask

    task automatic read_parameters(input string path);
        integer     file;
        integer     got;
        logic [21:0] seen;
        reg [255:0] key;
        reg [8*512-1:0] comment;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "caytune_vco_model: cannot open %s", path);
        seen = '0;
        forever begin
            got = $fscanf(file, "%s", key);
            if (got != 1) $fatal(1, "caytune_vco_model: %s has no end line", path);
            if (key == "end") break;
            if      (key == "#")            got = $fgets(comment, file);
            else if (key == "inductance")  begin read_value(file, inductance); seen[0] = 1'b1; end
            else if (key == "series_r")    begin read_value(file, series_r); seen[1] = 1'b1; end
            else if (key == "levels")      begin read_levels(file); seen[2] = 1'b1; end
            else if (key == "c_zero")      begin read_curve(file, ZERO); seen[3] = 1'b1; end
            else if (key == "step_0")      begin read_curve(file, STEP + 0); seen[4] = 1'b1; end
            else if (key == "step_1")      begin read_curve(file, STEP + 1); seen[5] = 1'b1; end
            else if (key == "step_2")      begin read_curve(file, STEP + 2); seen[6] = 1'b1; end
            else if (key == "step_3")      begin read_curve(file, STEP + 3); seen[7] = 1'b1; end
            else if (key == "step_4")      begin read_curve(file, STEP + 4); seen[8] = 1'b1; end
            else if (key == "interaction") begin read_curve(file, INTERACTION); seen[9] = 1'b1; end
            else if (key == "tail_base")   begin read_value(file, tail_base); seen[10] = 1'b1; end
            else if (key == "tail_step")   begin read_value(file, tail_step); seen[11] = 1'b1; end
            else if (key == "loss_zero")   begin read_value(file, loss_zero); seen[12] = 1'b1; end
            else if (key == "loss_0")      begin read_value(file, loss_bit[0]); seen[13] = 1'b1; end
            else if (key == "loss_1")      begin read_value(file, loss_bit[1]); seen[14] = 1'b1; end
            else if (key == "loss_2")      begin read_value(file, loss_bit[2]); seen[15] = 1'b1; end
            else if (key == "loss_3")      begin read_value(file, loss_bit[3]); seen[16] = 1'b1; end
            else if (key == "loss_4")      begin read_value(file, loss_bit[4]); seen[17] = 1'b1; end
            else if (key == "tau_zero")    begin read_value(file, tau_zero); seen[18] = 1'b1; end
            else if (key == "tau_full")    begin read_value(file, tau_full); seen[19] = 1'b1; end
            else if (key == "start_amp")   begin read_value(file, start_amp); seen[20] = 1'b1; end
            else if (key == "buffer_amp")  begin read_value(file, buffer_amp); seen[21] = 1'b1; end
            else $fatal(1, "caytune_vco_model: unknown key %0s in %s", key, path);
        end
        $fclose(file);

        if (!(&seen)) $fatal(1, "caytune_vco_model: %s lacks a key (found %b)", path, seen);
        if (inductance <= 0.0 || tau_zero <= 0.0 || tau_full <= 0.0 || start_amp <= 0.0)
            $fatal(1, "caytune_vco_model: %s holds a value out of range", path);
    endtask

    // ------------------------------------------------------------------------
    // Monotone cubic through the tuning levels
    // ------------------------------------------------------------------------

    // Fritsch-Carlson slopes: zero at a local extremum, a weighted harmonic
    // mean elsewhere, so a monotone table gives a monotone curve.
    task automatic set_slopes(input int index);
        real secant[LEVELS-1];
        real width [LEVELS-1];
        for (int j = 0; j < LEVELS - 1; j++) begin
            width[j]  = level[j+1] - level[j];
            secant[j] = (curves[index][j+1] - curves[index][j]) / width[j];
        end
        slope[index][0]        = secant[0];
        slope[index][LEVELS-1] = secant[LEVELS-2];
        for (int j = 1; j < LEVELS - 1; j++) begin
            if (secant[j-1] * secant[j] <= 0.0) begin
                slope[index][j] = 0.0;
            end else begin
                real left  = 2.0 * width[j] + width[j-1];
                real right = width[j] + 2.0 * width[j-1];
                slope[index][j] = (left + right) / (left / secant[j-1] + right / secant[j]);
            end
        end
    endtask

    // Hermite cubic between the levels, straight beyond them
    function automatic real curve(input int index, input real v);
        int  j;
        real h;
        real s;
        if (v <= level[0])
            return curves[index][0] + slope[index][0] * (v - level[0]);
        if (v >= level[LEVELS-1])
            return curves[index][LEVELS-1] + slope[index][LEVELS-1] * (v - level[LEVELS-1]);
        j = 0;
        while (v > level[j+1]) j++;
        h = level[j+1] - level[j];
        s = (v - level[j]) / h;
        return curves[index][j]       * (2.0*s*s*s - 3.0*s*s + 1.0)
             + slope[index][j]   * h  * (s*s*s - 2.0*s*s + s)
             + curves[index][j+1]     * (3.0*s*s - 2.0*s*s*s)
             + slope[index][j+1] * h  * (s*s*s - s*s);
    endfunction

    // ------------------------------------------------------------------------
    // Tank
    // ------------------------------------------------------------------------

    // share of the whole bank that a code switches in, at the middle level
    function automatic real bank_share(input logic [4:0] bits);
        real result = 0.0;
        for (int k = 0; k < 5; k++) if (bits[k]) result += share[k];
        return result;
    endfunction

    // Second-order bank term: zero at code 0 and at each single bit, one at
    // code 31. It carries what the five bits do not add up to at code 31.
    function automatic real second_order(input logic [4:0] bits);
        real squares = 0.0;
        real total   = 0.0;
        real x       = bank_share(bits);
        for (int k = 0; k < 5; k++) begin
            total += share[k] * share[k];
            if (bits[k]) squares += share[k] * share[k];
        end
        return (x * x - squares) / (1.0 - total);
    endfunction

    function automatic real capacitance(input logic [4:0] bits, input real v);
        real c = curve(ZERO, v);
        for (int k = 0; k < 5; k++) if (bits[k]) c += curve(STEP + k, v);
        return c + curve(INTERACTION, v) * second_order(bits);
    endfunction

    // f = 1 / (2 pi sqrt(L C))
    function automatic real frequency(input logic [4:0] bits, input real v);
        return 1.0 / (2.0 * PI * $sqrt(inductance * capacitance(bits, v)));
    endfunction

    // A = (2/pi) I Rp, with the inductor's loss at f and each bit's own
    function automatic real final_amp(input logic [4:0] bits, input real v);
        real omega   = 2.0 * PI * frequency(bits, v);
        real r_coil  = (omega * inductance) ** 2 / series_r;
        real current = tail_base + tail_step * real'(bits[4:2]);
        real loss    = 1.0 / r_coil + loss_zero;
        for (int k = 0; k < 5; k++) if (bits[k]) loss += loss_bit[k];
        return 2.0 / PI * current / loss;
    endfunction

    // Envelope growth of a van der Pol oscillator from start_amp at en
    function automatic real envelope(input logic [4:0] bits, input real v, input real t);
        real final_value = final_amp(bits, v);
        real x           = bank_share(bits);
        real tau         = tau_zero + (tau_full - tau_zero) * x;
        real ratio       = (final_value / start_amp) ** 2 - 1.0;
        if (ratio < 0.0) ratio = 0.0;
        return final_value / $sqrt(1.0 + ratio * $exp(-2.0 * t / tau));
    endfunction

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    string path;
    real   bank;
    real   started;
    bit    loaded = 1'b0;

    // phase accumulator, in tank cycles and GHz
    real   phase      = 0.0;
    real   phase_time = 0.0;
    real   rate       = 0.0;
    int    half;

    function automatic void advance();
        phase      += rate * ($realtime - phase_time);
        phase_time  = $realtime;
    endfunction

    function automatic void retune();
        advance();
        rate = (en === 1'b1) ? frequency(code, vtune) * 1.0e-9 : 0.0;
        freq = rate * 1.0e3;
    endfunction

    // A change of code or vtune is counted into the phase at the old rate up
    // to its moment. The wait already running is not shortened, so after a
    // rise in frequency one edge comes late by at most half a cycle times the
    // relative step, and the edges after it fall where the phase puts them.
    always @(en or code or vtune) if (loaded) retune();

    initial begin
        clk  = 1'b0;
        div8 = 1'b0;
        amp  = 0.0;
        freq = 0.0;

        path = PARAMS;
        void'($value$plusargs("vco_params=%s", path));
        read_parameters(path);

        for (int index = 0; index < CURVES; index++) set_slopes(index);
        bank = 0.0;
        for (int k = 0; k < 5; k++) bank += curves[STEP + k][LEVELS/2];
        for (int k = 0; k < 5; k++) share[k] = curves[STEP + k][LEVELS/2] / bank;
        loaded = 1'b1;

        forever begin
            clk  = 1'b0;
            div8 = 1'b0;
            amp  = 0.0;
            retune();
            wait (en === 1'b1);
            started = $realtime;
            retune();

            // envelope below the buffer's threshold
            amp = envelope(code, vtune, $realtime - started);
            while (en === 1'b1 && amp < buffer_amp) begin
                #0.1;
                amp = envelope(code, vtune, $realtime - started);
            end

            // clk rises at each whole tank cycle and div8 toggles with every
            // fourth rise
            phase      = 0.0;
            phase_time = $realtime;
            half       = 0;
            if (en === 1'b1) clk = 1'b1;
            while (en === 1'b1) begin
                half++;
                advance();

                // A wait rounded to the 1 fs step can end just short of its
                // edge, so the edge is taken within SLACK cycles of it.
                while (en === 1'b1 && phase < 0.5 * real'(half) - SLACK) begin
                    #((0.5 * real'(half) - phase) / rate);
                    advance();
                end
                if (en !== 1'b1) break;

                clk = ~clk;
                if (half % 2 == 0) begin
                    amp = envelope(code, vtune, $realtime - started);
                    if (half % 8 == 0) div8 = ~div8;
                end
            end
        end
    end

endmodule
