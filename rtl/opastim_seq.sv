// ---------------------------------------------------------------------------
// opastim_seq.sv                 phase sequencer of the stimulator channel
// ---------------------------------------------------------------------------

module opastim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [4:0] amplitude,
    input  logic [4:0] duration,
    output logic       en,
    output logic       cath,
    output logic       anod,
    output logic [4:0] code,
    output logic       busy
);

    // The state is held in the output flip-flops themselves (sleep is en low,
    // wake is en high with neither phase), so every output comes straight
    // from a flip-flop and never glitches into the analog switches.
    logic [4:0] length;
    logic [4:0] remaining;

    logic       en_next;
    logic       cath_next;
    logic       anod_next;
    logic [4:0] code_next;
    logic [4:0] length_next;
    logic [4:0] remaining_next;

    // Next state
    always_comb begin
        en_next        = en;
        cath_next      = cath;
        anod_next      = anod;
        code_next      = code;
        length_next    = length;
        remaining_next = remaining;

        if (!en) begin
            if (start && duration != 5'd0) begin
                en_next        = 1'b1;
                code_next      = amplitude;
                length_next    = duration;
                remaining_next = duration - 5'd1;
            end
        end else if (!cath && !anod) begin
            cath_next = 1'b1;
        end else if (remaining != 5'd0) begin
            remaining_next = remaining - 5'd1;
        end else if (cath) begin
            cath_next      = 1'b0;
            anod_next      = 1'b1;
            remaining_next = length - 5'd1;
        end else begin
            en_next   = 1'b0;
            anod_next = 1'b0;
            code_next = 5'd0;
        end
    end

    // State and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            cath      <= 1'b0;
            anod      <= 1'b0;
            code      <= 5'd0;
            busy      <= 1'b0;
            length    <= 5'd0;
            remaining <= 5'd0;
        end else begin
            en        <= en_next;
            cath      <= cath_next;
            anod      <= anod_next;
            code      <= code_next;
            busy      <= en_next;
            length    <= length_next;
            remaining <= remaining_next;
        end
    end

endmodule
