// ---------------------------------------------------------------------------
// opastim_seq_reset.sv           reset test of the sequencer from unknown state
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module opastim_seq_reset;

    localparam real PERIOD  = 3200.0;
    localparam int  OUTPUTS = 10;

    // No initial values here or in the sequencer, so every register starts
    // unknown and only the reset can bring it to a known level.
    logic       clk;
    logic       rst_n;
    logic       start;
    logic [4:0] amplitude;
    logic [4:0] duration;
    logic [4:0] gap;
    logic       anodic_first;
    logic       short_en;
    logic       en;
    logic       cath;
    logic       anod;
    logic [4:0] code;
    logic       busy;
    logic       short;

    opastim_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .amplitude    (amplitude),
        .duration     (duration),
        .gap          (gap),
        .anodic_first (anodic_first),
        .short_en     (short_en),
        .en           (en),
        .cath         (cath),
        .anod         (anod),
        .code         (code),
        .busy         (busy),
        .short        (short)
    );

    // -----------------------------------------------------------------------
    // Unknown output bits
    // -----------------------------------------------------------------------

    logic [OUTPUTS-1:0] seen_unknown = '0;
    int                 samples      = 0;

    function automatic logic [OUTPUTS-1:0] unknown_bits();
        logic [OUTPUTS-1:0] outputs = {short, busy, code, anod, cath, en};
        logic [OUTPUTS-1:0] bits;
        for (int i = 0; i < OUTPUTS; i++)
            bits[i] = outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        return bits;
    endfunction

    function automatic int count(logic [OUTPUTS-1:0] bits);
        int total = 0;
        for (int i = 0; i < OUTPUTS; i++)
            total += bits[i];
        return total;
    endfunction

    task automatic sample(string phase);
        logic [OUTPUTS-1:0] bits = unknown_bits();
        samples++;
        seen_unknown |= bits;
        if (bits != '0)
            $display("UNKNOWN %0.1f ns, %s: en %b cath %b anod %b code %b busy %b short %b",
                     $realtime, phase, en, cath, anod, code, busy, short);
    endtask

    // Two samples a cycle, a quarter period after each edge
    task automatic run(int cycles, string phase);
        repeat (cycles) begin
            #(PERIOD / 4.0) clk = 1'b1;
            #(PERIOD / 4.0) sample(phase);
            #(PERIOD / 4.0) clk = 1'b0;
            #(PERIOD / 4.0) sample(phase);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int power_up;

    initial begin
        clk          = 1'b0;
        rst_n        = 1'b1;
        start        = 1'b0;
        amplitude    = 5'd21;
        duration     = 5'd3;
        gap          = 5'd2;
        anodic_first = 1'b1;
        short_en     = 1'b1;

        // Power-up, no clock edge yet
        #(PERIOD / 4.0);
        power_up = count(unknown_bits());

        // Reset with the clock stopped, then held over running cycles with a
        // start that it must refuse
        rst_n = 1'b0;
        #(10.0) sample("reset asserted, clock stopped");
        start = 1'b1;
        run(3, "reset held");

        // Release between edges with short_en high, into Short, then a pulse
        // with a gap that ends in Short
        start = 1'b0;
        rst_n = 1'b1;
        run(3, "released into short");
        start = 1'b1;
        run(1, "start in short");
        start = 1'b0;
        run(12, "pulse into short");

        // Reset in Short, release with short_en low, then a pulse into Sleep
        short_en = 1'b0;
        rst_n    = 1'b0;
        #(10.0) sample("reset in short");
        run(2, "reset held, short_en low");
        rst_n = 1'b1;
        run(3, "released, idle");
        start = 1'b1;
        run(1, "released, start");
        start = 1'b0;
        run(12, "released, pulse");

        $display("reset summary: outputs = %0d power_up = %0d unknowns = %0d samples = %0d",
                 OUTPUTS, power_up, count(seen_unknown), samples);
        $finish;
    end

endmodule
