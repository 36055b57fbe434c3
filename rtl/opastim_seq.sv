// ---------------------------------------------------------------------------
// opastim_seq.sv                 phase sequencer of the stimulator channel
// ---------------------------------------------------------------------------

module opastim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] amplitude,
    input  logic [4:0] duration,
    input  logic [4:0] gap,
    input  logic       anodic_first,
    input  logic       short_en,
    output logic       en,
    output logic       cath,
    output logic       anod,
    output logic [4:0] code,
    output logic       busy,
    output logic       short
);

    typedef enum logic [2:0] {
        SLEEP,
        WAKE,
        FIRST,
        GAP,
        SECOND,
        SHORT
    } state_type;

    state_type  state;
    logic       after_reset;
    logic [4:0] length;
    logic [4:0] gap_length;
    logic       anodic_order;
    logic       short_after;
    logic [4:0] remaining;

    state_type  state_next;
    logic [4:0] code_next;
    logic [4:0] length_next;
    logic [4:0] gap_length_next;
    logic       anodic_order_next;
    logic       short_after_next;
    logic [4:0] remaining_next;

    // Next state
    // A start in Short is taken on the same edge as in Sleep, so short falls
    // as en rises. Wake lasts a whole cycle, so the shorting path is open
    // long before the first phase starts.
    //
    // The reset clears the latched mode, which is lost with the logic supply
    // anyway. To short the electrode after a supply loss all the same, the
    // first edge after the reset is released reads short_en at the pin: if
    // it is high, that edge acts as in Short.
    always_comb begin
        state_next        = state;
        code_next         = code;
        length_next       = length;
        gap_length_next   = gap_length;
        anodic_order_next = anodic_order;
        short_after_next  = short_after;
        remaining_next    = remaining;

        case (state)
            SLEEP, SHORT:
                if (start && duration != 5'd0) begin
                    state_next        = WAKE;
                    code_next         = amplitude;
                    length_next       = duration;
                    gap_length_next   = gap;
                    anodic_order_next = anodic_first;
                    short_after_next  = short_en;
                    remaining_next    = duration - 5'd1;
                end else if (after_reset && short_en) begin
                    state_next = SHORT;
                end

            WAKE:
                state_next = FIRST;

            FIRST:
                if (remaining != 5'd0) begin
                    remaining_next = remaining - 5'd1;
                end else if (gap_length != 5'd0) begin
                    state_next     = GAP;
                    remaining_next = gap_length - 5'd1;
                end else begin
                    state_next     = SECOND;
                    remaining_next = length - 5'd1;
                end

            GAP:
                if (remaining != 5'd0) begin
                    remaining_next = remaining - 5'd1;
                end else begin
                    state_next     = SECOND;
                    remaining_next = length - 5'd1;
                end

            SECOND:
                if (remaining != 5'd0) begin
                    remaining_next = remaining - 5'd1;
                end else begin
                    state_next = SLEEP;
                    code_next  = 5'd0;
                    if (short_after)
                        state_next = SHORT;
                end

            default: begin
                state_next = SLEEP;
                code_next  = 5'd0;
            end
        endcase
    end

    // State and outputs
    // Each output is a flip-flop loaded from the next state, so none of them
    // can glitch into the analog switches.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SLEEP;
            after_reset  <= 1'b1;
            en           <= 1'b0;
            cath         <= 1'b0;
            anod         <= 1'b0;
            code         <= 5'd0;
            busy         <= 1'b0;
            short        <= 1'b0;
            length       <= 5'd0;
            gap_length   <= 5'd0;
            anodic_order <= 1'b0;
            short_after  <= 1'b0;
            remaining    <= 5'd0;
        end else begin
            state        <= state_next;
            after_reset  <= 1'b0;
            en           <= state_next != SLEEP && state_next != SHORT;
            cath         <= state_next == (anodic_order_next ? SECOND : FIRST);
            anod         <= state_next == (anodic_order_next ? FIRST : SECOND);
            code         <= code_next;
            busy         <= state_next != SLEEP && state_next != SHORT;
            short        <= state_next == SHORT;
            length       <= length_next;
            gap_length   <= gap_length_next;
            anodic_order <= anodic_order_next;
            short_after  <= short_after_next;
            remaining    <= remaining_next;
        end
    end

endmodule
