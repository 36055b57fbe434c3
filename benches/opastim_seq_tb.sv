// ---------------------------------------------------------------------------
// opastim_seq_tb.sv              self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module opastim_seq_tb;

    localparam real PERIOD       = 3200.0;
    localparam int  MAX_CYCLES   = 20000;
    localparam int  LISTED       = 100;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic [4:0] amplitude;
    logic [4:0] duration;
    logic       en;
    logic       cath;
    logic       anod;
    logic [4:0] code;
    logic       busy;

    opastim_seq dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .amplitude (amplitude),
        .duration  (duration),
        .en        (en),
        .cath      (cath),
        .anod      (anod),
        .code      (code),
        .busy      (busy)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------
    // The architecture's state table, stepped on the rising edge with the
    // inputs as they stand there. The cycle count starts at 1 in each phase.

    typedef enum {SLEEP, WAKE, CATHODIC, ANODIC} state_type;

    state_type  state = SLEEP;
    int         phase_cycle;
    logic [4:0] held_amplitude;
    logic [4:0] held_duration;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            state = SLEEP;
        end else begin
            case (state)
                SLEEP:
                    if (start && duration != 5'd0) begin
                        state          = WAKE;
                        held_amplitude = amplitude;
                        held_duration  = duration;
                    end
                WAKE: begin
                    state       = CATHODIC;
                    phase_cycle = 1;
                end
                CATHODIC:
                    if (phase_cycle == held_duration) begin
                        state       = ANODIC;
                        phase_cycle = 1;
                    end else begin
                        phase_cycle++;
                    end
                ANODIC:
                    if (phase_cycle == held_duration)
                        state = SLEEP;
                    else
                        phase_cycle++;
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    int    cycles   = 0;
    string scenario = "power-on reset";

    function automatic string state_name();
        case (state)
            SLEEP:    return "sleep";
            WAKE:     return "wake";
            CATHODIC: return $sformatf("cathodic %0d/%0d", phase_cycle, held_duration);
            ANODIC:   return $sformatf("anodic %0d/%0d", phase_cycle, held_duration);
        endcase
    endfunction

    task automatic compare(string signal, int width, logic [4:0] actual, logic [4:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= LISTED)
                $display("FAIL %0.1f ns, %s, %s: %s = %s, expected %s",
                         $realtime, scenario, state_name(), signal,
                         bits(actual, width), bits(expected, width));
        end
    endtask

    function automatic string bits(logic [4:0] value, int width);
        string text = "";
        for (int i = width - 1; i >= 0; i--)
            text = {text, value[i] === 1'b1 ? "1" : value[i] === 1'b0 ? "0"
                                             : value[i] === 1'bz ? "z" : "x"};
        return text;
    endfunction

    // busy is taken to mean every state but Sleep
    task automatic check_outputs();
        compare("en",   1, {4'd0, en},   {4'd0, state != SLEEP});
        compare("cath", 1, {4'd0, cath}, {4'd0, state == CATHODIC});
        compare("anod", 1, {4'd0, anod}, {4'd0, state == ANODIC});
        compare("code", 5, code,         state == SLEEP ? 5'd0 : held_amplitude);
        compare("busy", 1, {4'd0, busy}, {4'd0, state != SLEEP});
    endtask

    // The outputs are checked a quarter period after each rising edge and
    // again after the inputs have moved at the falling edge, so a path from
    // an input to an output shows as well as a wrong state.
    always @(posedge clk) begin
        cycles++;
        #(PERIOD / 4.0) check_outputs();
        #(PERIOD / 2.0) check_outputs();
    end

    initial begin
        #(MAX_CYCLES * PERIOD);
        $display("FATAL the stimulus ran past %0d cycles", MAX_CYCLES);
        $fatal(1);
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Inputs move at the falling edge, half a period from the edge that
    // samples them. A reset is asserted 100 to 700 ns after the falling
    // edge and released on one, so it too stays clear of the rising edge.

    int unsigned seed = 32'h2545f491;

    function automatic int unsigned random_word();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return seed;
    endfunction

    // A different value every call, never the one given
    function automatic logic [4:0] other_than(logic [4:0] value);
        return value ^ (5'd1 + 5'(random_word() % 31));
    endfunction

    task automatic next_cycle();
        @(negedge clk);
    endtask

    // Inputs other than start wander, so a latched value that follows them
    // shows up in code or in the phase lengths.
    task automatic wander();
        amplitude = other_than(amplitude);
        duration  = other_than(duration);
    endtask

    task automatic idle(int count);
        repeat (count) begin
            start = 1'b0;
            wander();
            next_cycle();
        end
    endtask

    task automatic request(logic [4:0] pulse_amplitude, logic [4:0] pulse_duration);
        start     = 1'b1;
        amplitude = pulse_amplitude;
        duration  = pulse_duration;
        next_cycle();
    endtask

    task automatic wait_for(state_type wanted, int wanted_cycle);
        int count = 0;
        while (!(state == wanted && (wanted == SLEEP || wanted == WAKE
                                     || phase_cycle == wanted_cycle))) begin
            start = 1'b0;
            wander();
            next_cycle();
            if (++count > 80) begin
                $display("FATAL %s: the model never reached the state asked for", scenario);
                $fatal(1);
            end
        end
    endtask

    task automatic finish_pulse();
        wait_for(SLEEP, 0);
        idle(2);
    endtask

    task automatic pulse(logic [4:0] pulse_amplitude, logic [4:0] pulse_duration);
        request(pulse_amplitude, pulse_duration);
        finish_pulse();
    endtask

    task automatic assert_reset();
        #(PERIOD / 8.0) rst_n = 1'b0;
        #(10.0) check_outputs();
    endtask

    // Places in a three-cycle pulse where a start or a reset is tried
    localparam int PLACES = 7;

    function automatic string place_name(int place);
        case (place)
            0:       return "wake";
            1:       return "first cathodic cycle";
            2:       return "middle cathodic cycle";
            3:       return "last cathodic cycle";
            4:       return "first anodic cycle";
            5:       return "middle anodic cycle";
            default: return "last anodic cycle";
        endcase
    endfunction

    task automatic go_to(int place);
        case (place)
            0:       wait_for(WAKE, 0);
            1:       wait_for(CATHODIC, 1);
            2:       wait_for(CATHODIC, 2);
            3:       wait_for(CATHODIC, 3);
            4:       wait_for(ANODIC, 1);
            5:       wait_for(ANODIC, 2);
            default: wait_for(ANODIC, 3);
        endcase
    endtask

    localparam logic [19:0] CORNER_VALUES = {5'd31, 5'd16, 5'd2, 5'd1};

    initial begin
        rst_n     = 1'b1;
        start     = 1'b0;
        amplitude = 5'd0;
        duration  = 5'd0;
        assert_reset();
        idle(3);
        rst_n = 1'b1;
        idle(2);

        // Amplitude and duration corners
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                scenario = $sformatf("pulse of amplitude %0d, duration %0d",
                                     CORNER_VALUES[5*i +: 5], CORNER_VALUES[5*j +: 5]);
                pulse(CORNER_VALUES[5*i +: 5], CORNER_VALUES[5*j +: 5]);
            end

        // Start while busy
        for (int place = 0; place < PLACES; place++) begin
            scenario = $sformatf("start in the %s", place_name(place));
            request(5'd9, 5'd3);
            go_to(place);
            request(5'd22, 5'd5);
            finish_pulse();
        end

        // Zero duration
        scenario = "start with duration 0";
        request(5'd17, 5'd0);
        idle(3);
        scenario = "start held with duration 0";
        repeat (4) request(other_than(5'd0), 5'd0);
        scenario = "start held while duration goes from 0 to 4";
        request(5'd13, 5'd4);
        start = 1'b0;
        finish_pulse();

        // Reset in each state
        scenario = "reset in sleep";
        idle(1);
        assert_reset();
        repeat (2) request(5'd5, 5'd2);
        rst_n = 1'b1;
        start = 1'b0;
        idle(2);
        for (int place = 0; place < PLACES; place++) begin
            scenario = $sformatf("reset in the %s", place_name(place));
            request(5'd27, 5'd3);
            go_to(place);
            start = 1'b0;
            assert_reset();
            repeat (2) request(5'd11, 5'd2);
            scenario = $sformatf("release with start, after reset in the %s",
                                 place_name(place));
            rst_n = 1'b1;
            request(5'd6, 5'd2);
            finish_pulse();
        end

        // Back-to-back pulses
        scenario = "start held over three pulses";
        repeat (3) begin
            request(5'd19, 5'd2);
            while (state != SLEEP)
                request(other_than(5'd0), 5'd2);
        end
        start = 1'b0;
        idle(2);
        scenario = "start given again in the first sleep cycle";
        request(5'd30, 5'd2);
        wait_for(SLEEP, 0);
        request(5'd3, 5'd1);
        wait_for(SLEEP, 0);
        request(5'd31, 5'd31);
        finish_pulse();

        // Random stimulus
        scenario = "random stimulus";
        repeat (1500) begin
            start = random_word() % 4 == 0;
            amplitude = 5'(random_word());
            case (random_word() % 4)
                0:       duration = 5'd0;
                1:       duration = 5'd1;
                2:       duration = 5'(1 + random_word() % 4);
                default: duration = 5'(random_word());
            endcase
            if (random_word() % 150 == 0) begin
                #(100.0 + (random_word() % 600) * 1.0) rst_n = 1'b0;
                @(negedge clk) rst_n = 1'b1;
            end else begin
                next_cycle();
            end
        end
        start = 1'b0;
        finish_pulse();

        $display("logic summary: checks = %0d failures = %0d cycles = %0d",
                 checks, failures, cycles);
        $finish;
    end

endmodule
