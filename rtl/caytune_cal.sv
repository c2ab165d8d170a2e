// ----------------------------------------------------------------------------
// caytune_cal.sv   Coarse band search clocked by the divided VCO
// ----------------------------------------------------------------------------

module caytune_cal (
    input  logic        \ref ,
    input  logic        div8,
    input  logic        rst_n,
    input  logic        en,
    input  logic        recal,
    input  logic [11:0] n,
    output logic [4:0]  code,
    output logic        hold,
    output logic        done
);

    // ------------------------------------------------------------------------
    // State encoding
    // ------------------------------------------------------------------------

    // Every state that writes a retained register has a code of weight two,
    // and the others have weight one or zero. An asynchronous abort only
    // clears bits, so on its way back to IDLE the state can never pass
    // through the code of another state that writes a retained register.
    localparam logic [3:0] IDLE   = 4'b0000;
    localparam logic [3:0] LOAD   = 4'b0001;
    localparam logic [3:0] WAIT   = 4'b0010;
    localparam logic [3:0] COUNT  = 4'b0100;
    localparam logic [3:0] READY  = 4'b1000;
    localparam logic [3:0] WAKE   = 4'b0011;
    localparam logic [3:0] START  = 4'b0101;
    localparam logic [3:0] DECIDE = 4'b0110;
    localparam logic [3:0] CHECK  = 4'b1001;
    localparam logic [3:0] WRITE  = 4'b1010;
    localparam logic [3:0] SEAL   = 4'b1100;

    localparam logic [4:0] MSB = 5'b10000;

    // kept as written, so synthesis must not re-encode it
    (* fsm_encoding = "none" *) logic [3:0] state;
    logic       run_n;

    // retained across power-down, cleared by rst_n only
    logic [4:0]  trial;
    logic [4:0]  code_kept;
    logic [11:0] n_kept;
    logic        calibrated;
    logic        pending;

    // search, cleared by run_n
    logic [1:0]  edges;
    logic [10:0] count;
    logic        searching;
    logic        need;
    logic        n_moved;

    // ------------------------------------------------------------------------
    // Wake synchroniser
    // ------------------------------------------------------------------------

    // en and rst_n each clear their own pair and both leave reset on div8.
    // A single pair cleared by rst_n & en sees no edge when rst_n pulses
    // while en is already low, and simulators would leave it unknown.
    logic [1:0] enable_sync;
    logic [1:0] reset_sync;

    always_ff @(posedge div8 or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = enable_sync[1] & reset_sync[1];

    // ------------------------------------------------------------------------
    // Reference synchroniser and edge detector
    // ------------------------------------------------------------------------

    logic [1:0] ref_sync;
    logic       ref_last;
    logic       ref_edge;

    always_ff @(posedge div8 or negedge run_n) begin
        if (!run_n) begin
            ref_sync <= 2'b00;
            ref_last <= 1'b0;
        end else begin
            ref_sync <= {ref_sync[0], \ref };
            ref_last <= ref_sync[1];
        end
    end

    // ref_edge is used in WAIT and COUNT only. The sequencer reaches WAIT no
    // sooner than the fourth div8 edge after a wake, when ref_last already
    // holds the first synchronised sample, so ref already high at the wake
    // is not an edge.
    assign ref_edge = ref_sync[1] & ~ref_last;

    // ------------------------------------------------------------------------
    // Decision arithmetic
    // ------------------------------------------------------------------------

    logic        n_differs;
    logic        search_needed;
    logic [9:0]  limit_large;
    logic [9:0]  limit_small;
    logic [9:0]  limit;
    logic [4:0]  probe;
    logic        above;
    logic        saturated;
    logic [4:0]  trial_next;

    assign n_differs     = n != n_kept;
    assign search_needed = ~calibrated | pending | recal | n_differs;

    // The offset N/256 + N/1024 places the chosen band so that a count one
    // off still leaves the target inside 0.3 to 0.9 V on the drawn core.
    // Below N = 1024 it is held at one count (4), so a count one low never
    // drops a trial that runs above N x fref, and the threshold stops at 0
    // for N below 4. 4 x count > T is the same test as count > floor(T / 4).
    assign limit_large = 10'((n_kept - (n_kept >> 8) - (n_kept >> 10)) >> 2);
    assign limit_small = (|n_kept[9:2]) ? 10'(n_kept[9:2] - 8'd1) : 10'd0;
    assign limit       = (|n_kept[11:10]) ? limit_large : limit_small;

    // The counter starts each window at 1023 - limit, so its bit 10 sets
    // when the count passes the limit and stays set while the low bits run
    // on. All ones comes 1024 + limit cycles into a window, well beyond the
    // 600 or so of a real one, so it marks a reference that stopped.
    assign above     = count[10];
    assign saturated = &count;

    // the trial bit under test is the lowest set bit of trial
    assign probe      = trial & (~trial + 5'd1);
    assign trial_next = (above ? trial : (trial & ~probe)) | (probe >> 1);

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge div8 or negedge run_n) begin
        if (!run_n) begin
            state     <= IDLE;
            edges     <= 2'd0;
            count     <= 11'd0;
            searching <= 1'b0;
            need      <= 1'b0;
            n_moved   <= 1'b0;
            done      <= 1'b0;
        end else begin
            n_moved <= n_differs;

            // the counter waits at its preset outside a window
            count <= (state == COUNT) ? count + 11'd1 : {1'b0, ~limit};

            // recal and n are asynchronous. One flop samples the decision
            // and every flop that acts on it reads that flop a cycle later.
            case (state)
                IDLE: begin
                    need  <= search_needed;
                    state <= WAKE;
                end

                WAKE: begin
                    if (need) begin
                        state <= START;
                    end else begin
                        state <= READY;
                        done  <= 1'b1;
                    end
                end

                // A tuning line that was released needs two more reference
                // periods to return to 0.6 V before the first count.
                START: begin
                    edges <= hold ? 2'd1 : 2'd3;
                    state <= LOAD;
                end

                LOAD: begin
                    searching <= 1'b1;
                    state     <= WAIT;
                end

                WAIT: begin
                    if (ref_edge && edges == 2'd1) begin
                        edges <= 2'd2;
                        state <= COUNT;
                    end else if (ref_edge) begin
                        edges <= edges - 2'd1;
                    end
                end

                // A saturated count is no measurement, so the window
                // starts again at the next reference edge.
                COUNT: begin
                    if (saturated) begin
                        edges <= 2'd1;
                        state <= WAIT;
                    end else if (ref_edge && edges == 2'd1) begin
                        state <= DECIDE;
                    end else if (ref_edge) begin
                        edges <= edges - 2'd1;
                    end
                end

                DECIDE: begin
                    edges <= 2'd1;
                    state <= probe[0] ? CHECK : WAIT;
                end

                // A result found for an old n is dropped and the search
                // restarts from the MSB with the new value.
                CHECK: state <= n_moved ? START : WRITE;

                WRITE: begin
                    searching <= 1'b0;
                    state     <= SEAL;
                end

                SEAL: begin
                    done  <= 1'b1;
                    state <= READY;
                end

                default: state <= state;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Retained registers
    // ------------------------------------------------------------------------

    // calibrated falls one cycle before code_kept is written and rises one
    // cycle after, so an abort on the write edge leaves it low and the next
    // wake searches again. n_kept takes the new n when a search starts, and
    // pending keeps the next wake searching until that search is sealed.
    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) begin
            trial      <= MSB;
            hold       <= 1'b1;
            code_kept  <= 5'd0;
            n_kept     <= 12'd0;
            calibrated <= 1'b0;
            pending    <= 1'b0;
        end else begin
            case (state)
                WAKE: if (!need) hold <= 1'b0;

                START: begin
                    trial   <= MSB;
                    n_kept  <= n;
                    hold    <= 1'b1;
                    pending <= 1'b1;
                end

                DECIDE: trial <= trial_next;

                CHECK: if (!n_moved) calibrated <= 1'b0;

                WRITE: code_kept <= trial;

                SEAL: begin
                    calibrated <= 1'b1;
                    pending    <= 1'b0;
                    hold       <= 1'b0;
                end

                default: ;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign code = (searching | ~calibrated) ? trial : code_kept;

endmodule
