// ---------------------------------------------------------------------------
// opastim_seq_tb.sv              self-checking testbench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module opastim_seq_tb;

    localparam real PERIOD       = 3200.0;
    localparam int  MAX_CYCLES   = 20000;
    localparam int  LISTED       = 100;
    localparam int  LONGEST      = 120;

    logic       clk = 1'b0;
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

    always #(PERIOD / 2.0) clk = ~clk;

    // -----------------------------------------------------------------------
    // Reference model
    // -----------------------------------------------------------------------
    // The architecture's state table, stepped on the rising edge with the
    // inputs as they stand there. The cycle count starts at 1 in each phase
    // and in the gap. The first edge after a reset is released goes to
    // Short, unless it takes a start, when short_en is high at that edge.

    typedef enum {SLEEP, WAKE, FIRST, GAP, SECOND, SHORT} state_type;

    state_type  state = SLEEP;
    bit         released;
    int         phase_cycle;
    logic [4:0] held_amplitude;
    logic [4:0] held_duration;
    logic [4:0] held_gap;
    logic       held_anodic_first;
    logic       held_short_en;

    always @(posedge clk or negedge rst_n) begin
        if (rst_n !== 1'b1) begin
            state    = SLEEP;
            released = 1'b1;
        end else begin
            case (state)
                SLEEP, SHORT:
                    if (start && duration != 5'd0) begin
                        state             = WAKE;
                        held_amplitude    = amplitude;
                        held_duration     = duration;
                        held_gap          = gap;
                        held_anodic_first = anodic_first;
                        held_short_en     = short_en;
                    end else if (released && short_en) begin
                        state = SHORT;
                    end
                WAKE: begin
                    state       = FIRST;
                    phase_cycle = 1;
                end
                FIRST:
                    if (phase_cycle == held_duration) begin
                        if (held_gap == 5'd0)
                            state = SECOND;
                        else
                            state = GAP;
                        phase_cycle = 1;
                    end else begin
                        phase_cycle++;
                    end
                GAP:
                    if (phase_cycle == held_gap) begin
                        state       = SECOND;
                        phase_cycle = 1;
                    end else begin
                        phase_cycle++;
                    end
                SECOND:
                    if (phase_cycle == held_duration && held_short_en)
                        state = SHORT;
                    else if (phase_cycle == held_duration)
                        state = SLEEP;
                    else
                        phase_cycle++;
            endcase
            released = 1'b0;
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------

    int    checks   = 0;
    int    failures = 0;
    int    cycles   = 0;
    string scenario = "power-on reset";

    function automatic string phase_name(logic anodic);
        return anodic ? "anodic" : "cathodic";
    endfunction

    function automatic string state_name();
        case (state)
            SLEEP:  return "sleep";
            WAKE:   return "wake";
            FIRST:  return $sformatf("%s %0d/%0d", phase_name(held_anodic_first),
                                     phase_cycle, held_duration);
            GAP:    return $sformatf("gap %0d/%0d", phase_cycle, held_gap);
            SECOND: return $sformatf("%s %0d/%0d", phase_name(!held_anodic_first),
                                     phase_cycle, held_duration);
            default: return "short";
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

    // busy is taken to mean every state but Sleep and Short
    task automatic check_outputs();
        logic awake    = state != SLEEP && state != SHORT;
        logic cathodic = state == FIRST && !held_anodic_first
                         || state == SECOND && held_anodic_first;
        logic anodic   = state == FIRST && held_anodic_first
                         || state == SECOND && !held_anodic_first;
        compare("en",    1, {4'd0, en},    {4'd0, awake});
        compare("cath",  1, {4'd0, cath},  {4'd0, cathodic});
        compare("anod",  1, {4'd0, anod},  {4'd0, anodic});
        compare("code",  5, code,          awake ? held_amplitude : 5'd0);
        compare("busy",  1, {4'd0, busy},  {4'd0, awake});
        compare("short", 1, {4'd0, short}, {4'd0, state == SHORT});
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
        amplitude    = other_than(amplitude);
        duration     = other_than(duration);
        gap          = other_than(gap);
        anodic_first = ~anodic_first;
        short_en     = ~short_en;
    endtask

    task automatic idle(int count);
        repeat (count) begin
            start = 1'b0;
            wander();
            next_cycle();
        end
    endtask

    task automatic request_mode(logic [4:0] pulse_amplitude, logic [4:0] pulse_duration,
                                logic [4:0] pulse_gap, logic pulse_anodic_first,
                                logic pulse_short_en);
        start        = 1'b1;
        amplitude    = pulse_amplitude;
        duration     = pulse_duration;
        gap          = pulse_gap;
        anodic_first = pulse_anodic_first;
        short_en     = pulse_short_en;
        next_cycle();
    endtask

    task automatic request(logic [4:0] pulse_amplitude, logic [4:0] pulse_duration);
        request_mode(pulse_amplitude, pulse_duration, 5'd0, 1'b0, 1'b0);
    endtask

    function automatic bit reached(state_type wanted, int wanted_cycle);
        if (state != wanted)
            return 0;
        if (wanted == FIRST || wanted == GAP || wanted == SECOND)
            return phase_cycle == wanted_cycle;
        return 1;
    endfunction

    task automatic wait_for(state_type wanted, int wanted_cycle);
        int count = 0;
        while (!reached(wanted, wanted_cycle)) begin
            start = 1'b0;
            wander();
            next_cycle();
            if (++count > LONGEST) begin
                $display("FATAL %s: the model never reached the state asked for", scenario);
                $fatal(1);
            end
        end
    endtask

    // A pulse ends in Sleep or in Short
    task automatic finish_pulse();
        int count = 0;
        while (state != SLEEP && state != SHORT) begin
            start = 1'b0;
            wander();
            next_cycle();
            if (++count > LONGEST) begin
                $display("FATAL %s: the model never finished the pulse", scenario);
                $fatal(1);
            end
        end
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
            1:       wait_for(FIRST, 1);
            2:       wait_for(FIRST, 2);
            3:       wait_for(FIRST, 3);
            4:       wait_for(SECOND, 1);
            5:       wait_for(SECOND, 2);
            default: wait_for(SECOND, 3);
        endcase
    endtask

    // Places in a pulse of three-cycle phases and gap that ends in Short
    localparam int MODE_PLACES = 11;

    function automatic string mode_place_name(int place);
        case (place)
            0:       return "wake";
            1:       return "first cycle of the first phase";
            2:       return "middle cycle of the first phase";
            3:       return "last cycle of the first phase";
            4:       return "first gap cycle";
            5:       return "middle gap cycle";
            6:       return "last gap cycle";
            7:       return "first cycle of the second phase";
            8:       return "middle cycle of the second phase";
            9:       return "last cycle of the second phase";
            default: return "short";
        endcase
    endfunction

    task automatic mode_go_to(int place);
        case (place)
            0:       wait_for(WAKE, 0);
            1, 2, 3: wait_for(FIRST, place);
            4, 5, 6: wait_for(GAP, place - 3);
            7, 8, 9: wait_for(SECOND, place - 6);
            default: wait_for(SHORT, 0);
        endcase
    endtask

    function automatic string order_name(logic order);
        return order ? "anodic first" : "cathodic first";
    endfunction

    localparam logic [19:0] CORNER_VALUES   = {5'd31, 5'd16, 5'd2, 5'd1};
    localparam logic [14:0] GAP_VALUES      = {5'd31, 5'd1, 5'd0};
    localparam logic [14:0] DURATION_VALUES = {5'd31, 5'd2, 5'd1};

    initial begin
        rst_n        = 1'b1;
        start        = 1'b0;
        amplitude    = 5'd0;
        duration     = 5'd0;
        gap          = 5'd0;
        anodic_first = 1'b0;
        short_en     = 1'b0;
        assert_reset();
        idle(3);
        rst_n    = 1'b1;
        short_en = 1'b0;
        next_cycle();
        idle(1);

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
        rst_n    = 1'b1;
        start    = 1'b0;
        short_en = 1'b0;
        next_cycle();
        idle(1);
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

        // Gaps and orders
        for (int order = 0; order < 2; order++)
            for (int i = 0; i < 3; i++)
                for (int j = 0; j < 3; j++) begin
                    scenario = $sformatf("%s, gap %0d, duration %0d", order_name(order[0]),
                                         GAP_VALUES[5*i +: 5], DURATION_VALUES[5*j +: 5]);
                    request_mode(5'(21 + i + 3 * j), DURATION_VALUES[5*j +: 5],
                                 GAP_VALUES[5*i +: 5], order[0], 1'b0);
                    finish_pulse();
                end
        scenario = "anodic first, gap 31, duration 31";
        request_mode(5'd31, 5'd31, 5'd31, 1'b1, 1'b0);
        finish_pulse();

        // Short
        scenario = "pulse that ends in short, then idle";
        request_mode(5'd12, 5'd2, 5'd1, 1'b0, 1'b1);
        finish_pulse();
        idle(3);
        scenario = "start with duration 0 in short";
        repeat (2) request_mode(5'd9, 5'd0, 5'd0, 1'b0, 1'b0);
        scenario = "start in short, short_en low";
        request_mode(5'd14, 5'd2, 5'd0, 1'b1, 1'b0);
        finish_pulse();
        scenario = "start in sleep, short_en high, gap 31";
        request_mode(5'd15, 5'd1, 5'd31, 1'b1, 1'b1);
        finish_pulse();
        scenario = "start in short, short_en high";
        request_mode(5'd16, 5'd3, 5'd2, 1'b0, 1'b1);
        finish_pulse();
        scenario = "start in the first short cycle";
        request_mode(5'd17, 5'd1, 5'd0, 1'b0, 1'b1);
        wait_for(SHORT, 0);
        request_mode(5'd18, 5'd1, 5'd0, 1'b1, 1'b1);
        finish_pulse();
        scenario = "start held over three pulses that end in short";
        repeat (3) begin
            request_mode(5'd19, 5'd2, 5'd1, 1'b1, 1'b1);
            while (state != SHORT)
                request_mode(other_than(5'd0), 5'd2, 5'd1, 1'b1, 1'b1);
        end
        start = 1'b0;
        idle(2);

        // Start while busy, every mode state
        for (int order = 0; order < 2; order++)
            for (int place = 0; place < MODE_PLACES; place++) begin
                scenario = $sformatf("start in the %s, %s",
                                     mode_place_name(place), order_name(order[0]));
                request_mode(5'd9, 5'd3, 5'd3, order[0], 1'b1);
                mode_go_to(place);
                request_mode(5'd22, 5'd2, 5'd1, !order[0], 1'b0);
                finish_pulse();
            end

        // Reset in every mode state
        // After each reset the release is tried three ways: short_en high
        // with no start (Short), short_en low (Sleep), and a start.
        for (int order = 0; order < 2; order++)
            for (int place = 0; place < MODE_PLACES; place++)
                for (int way = 0; way < 3; way++) begin
                    scenario = $sformatf("reset in the %s, %s",
                                         mode_place_name(place), order_name(order[0]));
                    request_mode(5'd27, 5'd3, 5'd3, order[0], 1'b1);
                    mode_go_to(place);
                    start = 1'b0;
                    assert_reset();
                    repeat (2) request_mode(5'd11, 5'd2, 5'd1, 1'b0, 1'b1);
                    rst_n = 1'b1;
                    case (way)
                        0: begin
                            scenario = {scenario, ", released with short_en high"};
                            start    = 1'b0;
                            short_en = 1'b1;
                            next_cycle();
                            idle(2);
                            request_mode(5'd6, 5'd2, 5'd0, 1'b0, 1'b0);
                        end
                        1: begin
                            scenario = {scenario, ", released with short_en low"};
                            start    = 1'b0;
                            short_en = 1'b0;
                            next_cycle();
                            idle(2);
                        end
                        default: begin
                            scenario = {scenario, ", released with start"};
                            request_mode(5'd6, 5'd2, 5'd1, 1'b1, 1'b1);
                        end
                    endcase
                    finish_pulse();
                end

        // Random stimulus
        scenario = "random stimulus";
        repeat (3000) begin
            start = random_word() % 4 == 0;
            amplitude = 5'(random_word());
            case (random_word() % 4)
                0:       duration = 5'd0;
                1:       duration = 5'd1;
                2:       duration = 5'(1 + random_word() % 4);
                default: duration = 5'(random_word());
            endcase
            case (random_word() % 8)
                0, 1, 2, 3: gap = 5'd0;
                7:          gap = 5'(random_word());
                default:    gap = 5'(1 + random_word() % 4);
            endcase
            anodic_first = random_word() % 2;
            short_en     = random_word() % 2;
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
