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

    // One-hot, so an asynchronous abort can never pass through a decode of
    // another state on its way back to IDLE.
    localparam int IDLE   = 0;
    localparam int WAKE   = 1;
    localparam int START  = 2;
    localparam int LOAD   = 3;
    localparam int WAIT   = 4;
    localparam int COUNT  = 5;
    localparam int DECIDE = 6;
    localparam int CHECK  = 7;
    localparam int WRITE  = 8;
    localparam int SEAL   = 9;
    localparam int READY  = 10;
    localparam int STATES = 11;

    localparam logic [4:0] MSB = 5'b10000;

    logic [STATES-1:0] state;
    logic              run_n;

    // retained across power-down, cleared by rst_n only
    logic [4:0]  trial;
    logic [4:0]  code_kept;
    logic [11:0] n_kept;
    logic        calibrated;
    logic        pending;

    // search, cleared by run_n
    logic [4:0]  probe;
    logic [1:0]  edges;
    logic        half;
    logic [9:0]  count;
    logic [9:0]  limit;
    logic [11:0] n_capture;
    logic        settle;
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
    logic [2:0] ref_valid;
    logic       ref_edge;

    always_ff @(posedge div8 or negedge run_n) begin
        if (!run_n) begin
            ref_sync  <= 2'b00;
            ref_last  <= 1'b0;
            ref_valid <= 3'b000;
        end else begin
            ref_sync  <= {ref_sync[0], \ref };
            ref_last  <= ref_sync[1];
            ref_valid <= {ref_valid[1:0], 1'b1};
        end
    end

    // ref_valid[2] holds off detection until ref_last carries the first
    // synchronised sample, so ref already high at the wake is not an edge.
    assign ref_edge = ref_valid[2] & ref_sync[1] & ~ref_last;

    // ------------------------------------------------------------------------
    // Decision arithmetic
    // ------------------------------------------------------------------------

    logic        search_needed;
    logic        above;
    logic [9:0]  limit_next;
    logic [4:0]  trial_next;

    assign search_needed = ~calibrated | pending | recal | (n != n_kept);

    // The offset N/128 + N/512 (about N/100) places the chosen band so that
    // a count one off still leaves the target inside 0.3 to 0.9 V.
    // 4 x count > T is the same test as count > floor(T / 4).
    assign limit_next = 10'((n_capture - (n_capture >> 7) - (n_capture >> 9)) >> 2);
    assign above      = count > limit;
    assign trial_next = (above ? trial : (trial & ~probe)) | (probe >> 1);

    // ------------------------------------------------------------------------
    // Search sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge div8 or negedge run_n) begin
        if (!run_n) begin
            state     <= STATES'(1) << IDLE;
            probe     <= MSB;
            edges     <= 2'd0;
            half      <= 1'b0;
            count     <= 10'd0;
            limit     <= 10'd0;
            n_capture <= 12'd0;
            settle    <= 1'b0;
            searching <= 1'b0;
            need      <= 1'b0;
            n_moved   <= 1'b0;
            done      <= 1'b0;
        end else begin
            state   <= '0;
            n_moved <= n != n_capture;

            // The state is one-hot, so the branches below never overlap and
            // need no priority between them.

            // recal and n are asynchronous. One flop samples the decision
            // and every flop that acts on it reads that flop a cycle later.
            if (state[IDLE]) begin
                need        <= search_needed;
                state[WAKE] <= 1'b1;
            end

            if (state[WAKE]) begin
                if (need) begin
                    state[START] <= 1'b1;
                end else begin
                    state[READY] <= 1'b1;
                    done         <= 1'b1;
                end
            end

            if (state[START]) begin
                n_capture   <= n;
                settle      <= ~hold;
                probe       <= MSB;
                state[LOAD] <= 1'b1;
            end

            // A tuning line that was released needs two more reference
            // periods to return to 0.6 V before the first count.
            if (state[LOAD]) begin
                limit       <= limit_next;
                edges       <= settle ? 2'd3 : 2'd1;
                searching   <= 1'b1;
                state[WAIT] <= 1'b1;
            end

            if (state[WAIT]) begin
                if (ref_edge && edges == 2'd1) begin
                    count        <= 10'd0;
                    half         <= 1'b0;
                    state[COUNT] <= 1'b1;
                end else begin
                    if (ref_edge) edges <= edges - 2'd1;
                    state[WAIT] <= 1'b1;
                end
            end

            if (state[COUNT]) begin
                if (~&count) count <= count + 10'd1;
                if (ref_edge) half <= 1'b1;
                if (ref_edge && half) state[DECIDE] <= 1'b1;
                else                  state[COUNT]  <= 1'b1;
            end

            if (state[DECIDE]) begin
                probe <= probe >> 1;
                edges <= 2'd1;
                if (probe[0]) state[CHECK] <= 1'b1;
                else          state[WAIT]  <= 1'b1;
            end

            // A result found for an old n is dropped and the search
            // restarts from the MSB with the new value.
            if (state[CHECK]) begin
                if (n_moved) state[START] <= 1'b1;
                else         state[WRITE] <= 1'b1;
            end

            if (state[WRITE]) begin
                searching   <= 1'b0;
                state[SEAL] <= 1'b1;
            end

            if (state[SEAL]) begin
                done         <= 1'b1;
                state[READY] <= 1'b1;
            end

            if (state[READY]) state[READY] <= 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Retained registers
    // ------------------------------------------------------------------------

    // calibrated falls one cycle before code_kept and n_kept are written and
    // rises one cycle after, so an abort on the write edge leaves it low and
    // the next wake searches again.
    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) begin
            trial      <= MSB;
            hold       <= 1'b1;
            code_kept  <= 5'd0;
            n_kept     <= 12'd0;
            calibrated <= 1'b0;
            pending    <= 1'b0;
        end else begin
            if (state[WAKE] && !need) hold <= 1'b0;

            if (state[START]) begin
                trial   <= MSB;
                hold    <= 1'b1;
                pending <= 1'b1;
            end

            if (state[DECIDE]) trial <= trial_next;

            if (state[CHECK] && !n_moved) calibrated <= 1'b0;

            if (state[WRITE]) begin
                code_kept <= trial;
                n_kept    <= n_capture;
            end

            if (state[SEAL]) begin
                calibrated <= 1'b1;
                pending    <= 1'b0;
                hold       <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    assign code = (searching | ~calibrated) ? trial : code_kept;

endmodule
