// Self-checking testbench of the wake controller against a cycle model.
`timescale 1ns / 1ps

module virlo_ctrl_tb;

    localparam real PERIOD = 30518.0;  // 32.768 kHz, rounded to the ns
    localparam real EIGHTH = PERIOD / 8.0;
    localparam real SIXTEENTH = PERIOD / 16.0;
    localparam int  MAX_REPORTS = 20;

    // Under UNIT_DELAY the kit's flops switch 1 ns after their clock or reset,
    // and a reset passes two of them, so a gate-level run samples 5 ns late.
`ifdef GATE_BENCH
    localparam real SETTLE = 5.0;
`else
    localparam real SETTLE = 1.0;
`endif

    localparam int MODE_RESET  = 0;
    localparam int MODE_START  = 1;
    localparam int MODE_LISTEN = 2;
    localparam int MODE_RISE   = 3;
    localparam int MODE_AWAKE  = 4;
    localparam int MODE_FALL   = 5;

    // Settle windows after each WUP edge, in periods
    localparam int WINDOW_SF   = 16;
    localparam int WINDOW_OA   = 18;
    localparam int WINDOW_AMP2 = 20;
    localparam int WINDOW_OPEN = 24;

    // DUT
    logic       CLK = 1'b0;
    logic       EN = 1'b1;
    logic       BIAS_OK = 1'b1;
    logic [1:0] CMP = 2'b00;
    logic [2:0] HOLD = 3'd0;
    logic       WUP;
    logic       ARMED;
    logic       NORMAL;
    logic       SETTLE_SF;
    logic       SETTLE_OA;
    logic       SETTLE_AMP2;

    virlo_ctrl dut (
        .CLK         (CLK),
        .EN          (EN),
        .BIAS_OK     (BIAS_OK),
        .CMP         (CMP),
        .HOLD        (HOLD),
        .WUP         (WUP),
        .ARMED       (ARMED),
        .NORMAL      (NORMAL),
        .SETTLE_SF   (SETTLE_SF),
        .SETTLE_OA   (SETTLE_OA),
        .SETTLE_AMP2 (SETTLE_AMP2)
    );

    always #(PERIOD / 2.0) CLK = ~CLK;

    // SCOREBOARD
    int failures = 0;
    int checks = 0;
    int reset_unknowns = 0;
    int reports = 0;
    bit checking = 0;
    integer seed = 32'h5eed_0017;

    // REFERENCE MODEL
    int  mode = MODE_RESET;
    int  age = 0;
    int  quiet = 0;
    int  due = -1;             // clock edge that acts on the pending edge
    int  cycle = 0;
    bit  released = 0;
    bit  model_armed = 0;
    bit  window_open = 0;
    bit  edge_event = 0;
    bit  reset_event = 0;
    int  hold_first = 0;       // the controller's HOLD pipeline
    int  hold_second = 0;
    int  hold_third = 0;
    int  hold_taken = 0;
    logic [5:0] expected;

    always @(CMP) edge_event = 1'b1;

    always @(EN or BIAS_OK) begin
        if (!(EN === 1'b1 && BIAS_OK === 1'b1)) reset_event = 1'b1;
    end

    function automatic bit in_reset();
        return reset_event || !(EN === 1'b1 && BIAS_OK === 1'b1);
    endfunction

    function automatic logic [5:0] model_outputs();
        logic wake;
        logic sf;
        logic oa;
        logic amp2;
        wake = (mode == MODE_RISE || mode == MODE_AWAKE);
        sf   = (mode == MODE_RESET) || (mode == MODE_START && age < 32)
               || ((mode == MODE_RISE || mode == MODE_FALL) && age < WINDOW_SF);
        oa   = (mode == MODE_RESET) || (mode == MODE_START && age < 34)
               || ((mode == MODE_RISE || mode == MODE_FALL) && age < WINDOW_OA);
        amp2 = (mode == MODE_RESET) || (mode == MODE_START && age < 36)
               || ((mode == MODE_RISE || mode == MODE_FALL) && age < WINDOW_AMP2);
        return {wake, model_armed, wake, sf, oa, amp2};
    endfunction

    // One call for every rising CLK edge, before the outputs settle.
    task automatic model_step();
        bit seen;
        int limit;

        cycle = cycle + 1;

        // A request still present holds the synchroniser clear. One that
        // ended since the last edge lets this edge count as the first quiet one.
        if (in_reset()) begin
            released    = !(EN !== 1'b1 || BIAS_OK !== 1'b1);
            reset_event = 1'b0;
            edge_event  = 1'b0;
            mode        = MODE_RESET;
            model_armed = 1'b0;
            window_open = 1'b0;
            due         = -1;
            hold_first  = 0;
            hold_second = 0;
            hold_third  = 0;
            hold_taken  = 0;
            return;
        end

        if (mode == MODE_RESET) begin
            edge_event = 1'b0;
            if (released) begin
                mode = MODE_START;
                age  = 0;
            end
            released = 1'b1;
            return;
        end

        // An edge in an open interval is acted on three edges later, and
        // later edges before then are merged into it.
        if (edge_event && window_open && due < 0) due = cycle + 2;
        edge_event = 1'b0;
        seen = (due == cycle);
        if (seen) due = -1;
        limit = 2 << hold_taken;

        case (mode)
            MODE_START: begin
                age = age + 1;
                if (age == 40) begin
                    mode = MODE_LISTEN;
                    model_armed = 1'b1;
                end
            end
            MODE_LISTEN: begin
                if (seen) begin
                    mode = MODE_RISE;
                    age  = 0;
                end
            end
            MODE_RISE: begin
                age = age + 1;
                if (age == WINDOW_OPEN) begin
                    mode  = MODE_AWAKE;
                    quiet = 0;
                end
            end
            MODE_AWAKE: begin
                if (seen) begin
                    quiet = 0;
                end else if (quiet + 1 >= limit) begin
                    mode = MODE_FALL;
                    age  = 0;
                end else begin
                    quiet = quiet + 1;
                end
            end
            MODE_FALL: begin
                age = age + 1;
                if (age == WINDOW_OPEN) mode = MODE_LISTEN;
            end
            default: ;
        endcase

        if (hold_second == hold_third) hold_taken = hold_third;
        hold_third  = hold_second;
        hold_second = hold_first;
        hold_first  = HOLD;

        window_open = (mode == MODE_LISTEN || mode == MODE_AWAKE) && !seen;
        if (!window_open) due = -1;
    endtask

    // COMPARISON
    int scenario = 0;

    function automatic logic [5:0] dut_outputs();
        return {WUP, ARMED, NORMAL, SETTLE_SF, SETTLE_OA, SETTLE_AMP2};
    endfunction

    task automatic compare(input logic [5:0] wanted, input int where);
        logic [5:0] seen_outputs;
        seen_outputs = dut_outputs();
        checks = checks + 1;
        if (seen_outputs !== wanted) begin
            failures = failures + 1;
            if (reports < MAX_REPORTS) begin
                reports = reports + 1;
                $display("mismatch at %0t (case %0d, cycle %0d, mode %0d): got %b, want %b",
                         $time, where, cycle, mode, seen_outputs, wanted);
            end
        end
    endtask

    task automatic expect_that(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            if (reports < MAX_REPORTS) begin
                reports = reports + 1;
                $display("failed at %0t (case %0d): %s", $time, scenario, what);
            end
        end
    endtask

    int wup_rises = 0;

    always @(posedge WUP) if (checking) wup_rises = wup_rises + 1;

    // TRACE
    // With +trace=FILE every checked clock edge writes the outputs, so that a
    // gate-level run can be compared with the RTL line by line.
    integer trace = 0;
    int trace_lines = 0;

    initial begin
        string trace_path;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "cannot open the trace %s", trace_path);
        end
    end

    task automatic write_trace();
        if (trace != 0) begin
            $fdisplay(trace, "%0d %b", $time, dut_outputs());
            trace_lines = trace_lines + 1;
        end
    endtask

    always @(posedge CLK) begin
        model_step();
        expected = model_outputs();
        #(SETTLE);
        if (checking) begin
            compare(expected, scenario);
            write_trace();
        end
    end

    // WUP PULSE AND GAP WIDTHS
    real last_wup_change = -1.0;

    always @(WUP) begin
        if (checking && last_wup_change >= 0.0 && ($realtime - last_wup_change) < 6.0 * PERIOD - 1.0) begin
            failures = failures + 1;
            if (reports < MAX_REPORTS) begin
                reports = reports + 1;
                $display("WUP %s of %0.2f periods at %0t (case %0d)", WUP ? "gap" : "pulse",
                         ($realtime - last_wup_change) / PERIOD, $time, scenario);
            end
        end
        last_wup_change = $realtime;
    end

    // STIMULUS HELPERS
    function automatic int random_range(int low, int high);
        int span;
        span = high - low + 1;
        return low + ($unsigned($random(seed)) % span);
    endfunction

    function automatic real random_phase();
        return 10.0 + real'(random_range(0, 30000));
    endfunction

    task automatic wait_cycles(int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic to_phase(real offset);
        @(posedge CLK);
        #(offset);
    endtask

    int edge_count = 0;

    task automatic cmp_edge();
        CMP[edge_count % 2] = ~CMP[edge_count % 2];
        edge_count = edge_count + 1;
    endtask

    task automatic pulse_reset(bit by_bias, real width);
        last_wup_change = -1.0;
        if (by_bias) BIAS_OK = 1'b0;
        else         EN = 1'b0;
        #(SETTLE);
        compare(6'b000111, scenario);
        #(width - SETTLE);
        EN = 1'b1;
        BIAS_OK = 1'b1;
    endtask

    // A controller that never settles back must fail the bench, not hang it
    task automatic wait_listening();
        int waited;
        waited = 0;
        @(posedge CLK);
        while (mode != MODE_LISTEN && waited < 2000) begin
            @(posedge CLK);
            waited = waited + 1;
        end
        if (mode != MODE_LISTEN) begin
            failures = failures + 1;
            $display("scenario %0d: not back to listening after 2000 periods", scenario);
        end
        wait_cycles(4);
    endtask

    // DIRECTED CASES
    task automatic edge_trains();
        int spacings [3] = '{13, 20, 33};
        int rises;
        for (int hold = 0; hold < 8; hold++) begin
            for (int index = 0; index < 3; index++) begin
                scenario = 100 + 10 * hold + index;
                HOLD = hold[2:0];
                wait_cycles(3);
                wait_listening();
                rises = wup_rises;
                to_phase(random_phase());
                for (int count = 0; count < 12; count++) begin
                    cmp_edge();
                    #(spacings[index] * PERIOD);
                end
                wait_cycles((2 << hold) + 40);

                // A hold at least as long as the spacing bridges every gap
                if ((2 << hold) >= spacings[index])
                    expect_that(wup_rises - rises == 1, "one wake for the whole train");
                expect_that(WUP === 1'b0, "WUP low after the train");
            end
        end
    endtask

    // Burst at HOLD 5, then HOLD stepped to 0 one period after its last edge.
    task automatic burst_then_shortest_hold();
        int rises;
        realtime change;
        scenario = 150;
        HOLD = 3'd5;
        wait_listening();
        rises = wup_rises;
        to_phase(random_phase());
        for (int count = 0; count < 8; count++) begin
            cmp_edge();
            #(((count % 2) ? 20.0 : 13.0) * PERIOD);
        end
        cmp_edge();
        #(PERIOD);
        HOLD = 3'd0;
        change = $realtime;
        for (int waited = 0; WUP !== 1'b0 && waited < 2000; waited++) @(posedge CLK);
        expect_that($realtime - change < 10.0 * PERIOD, "WUP falls within 10 periods of the HOLD step");
        wait_cycles(100);
        expect_that(wup_rises - rises == 1, "one wake for the burst");
    endtask

    task automatic hold_changes();
        scenario = 200;
        HOLD = 3'd7;
        wait_listening();
        to_phase(random_phase());
        cmp_edge();
        wait_cycles(60);
        #(0.4 * PERIOD);
        HOLD = 3'd0;
        wait_cycles(40);

        scenario = 201;
        HOLD = 3'd0;
        wait_listening();
        to_phase(random_phase());
        cmp_edge();
        wait_cycles(4);
        #(0.7 * PERIOD);
        HOLD = 3'd7;
        #(30.0 * PERIOD);
        cmp_edge();
        wait_cycles(100);
        #(0.2 * PERIOD);
        HOLD = 3'd2;
        wait_cycles(320);

        scenario = 202;
        HOLD = 3'd5;
        wait_listening();
        to_phase(random_phase());
        for (int count = 0; count < 10; count++) begin
            cmp_edge();
            #(20.0 * PERIOD);
            HOLD = 3'(count % 8);
        end
        wait_cycles(300);
    endtask

    task automatic directed_resets();
        scenario = 300;
        for (int index = 0; index < 24; index++) begin
            HOLD = 3'(index % 8);
            wait_cycles(random_range(1, 60));
            #(random_phase());
            if (index % 3 == 0) cmp_edge();
            #(random_phase());
            pulse_reset(index % 2, real'(random_range(20, 3 * 30518)));
        end
        wait_cycles(60);
    endtask

    // One edge stepped by T/8 across a window edge. The first edge lands
    // T/16 after a clock edge n and raises WUP at edge n+3, so its window
    // ends at n+27 and a quiet hold of L periods ends at n+27+L.
    task automatic step_after_rise(int hold, int first_offset, int step_count, int code);
        for (int step = 0; step < step_count; step++) begin
            scenario = code + step;
            HOLD = hold[2:0];
            wait_listening();
            wait_cycles(2);
            to_phase(SIXTEENTH);
            cmp_edge();
            #(first_offset * PERIOD + step * EIGHTH);
            cmp_edge();
        end
        wait_listening();
    endtask

    task automatic step_after_restart(int hold, int code);
        for (int step = 0; step < 32; step++) begin
            scenario = code + step;
            HOLD = hold[2:0];
            wait_listening();
            to_phase(SIXTEENTH);
            cmp_edge();
            #((WINDOW_OPEN + 4) * PERIOD);
            cmp_edge();
            #(2.0 * PERIOD + step * EIGHTH);
            cmp_edge();
        end
        wait_listening();
    endtask

    task automatic step_at_arming(int code);
        for (int step = 0; step < 32; step++) begin
            scenario = code + step;
            to_phase(SIXTEENTH);
            last_wup_change = -1.0;
            EN = 1'b0;
            #(PERIOD / 2.0);
            EN = 1'b1;
            // release at the second edge after EN returns, capture opens 40 later
            #(PERIOD / 2.0 - SIXTEENTH + 40.0 * PERIOD + SIXTEENTH + step * EIGHTH);
            cmp_edge();
            wait_cycles(20);
        end
        wait_listening();
    endtask

    task automatic stepped_edges();
        int hold_values [2] = '{0, 7};
        int limit;
        for (int index = 0; index < 2; index++) begin
            limit = 2 << hold_values[index];
            step_after_rise(hold_values[index], WINDOW_OPEN + limit, 32, 1000 + 1000 * index);
            step_after_rise(hold_values[index], 1, 32, 1400 + 1000 * index);
            step_after_rise(hold_values[index], WINDOW_OPEN + 1, 32, 1100 + 1000 * index);
            step_after_rise(hold_values[index], 2 * WINDOW_OPEN + 1 + limit, 32, 1200 + 1000 * index);
            step_after_restart(hold_values[index], 1300 + 1000 * index);
        end
        step_after_restart(1, 3100);
        step_at_arming(3000);
    endtask

`ifndef GATE_BENCH
    // The capture flops and the first synchroniser stage are made unknown over
    // the clock edge that raises WUP and over the one that ends the count. An
    // X that reaches the state or an output means the decision reads a stage
    // that can be metastable at that edge.
    task automatic unknown_in_flight(int hold, int code);
        int limit;
        limit = 2 << hold;
        scenario = code;
        HOLD = hold[2:0];
        wait_listening();
        to_phase(SIXTEENTH);
        cmp_edge();

        wait_cycles(2);
        #(SIXTEENTH);
        force dut.hit = 1'bx;
        force dut.edge_meta = 1'bx;
        @(posedge CLK);
        #(SIXTEENTH);
        release dut.hit;
        release dut.edge_meta;
        expect_that(WUP === 1'b1 && dut.state !== 3'bx, "WUP rises with the first stage unknown");

        wait_cycles(WINDOW_OPEN - 1 + limit);
        #(SIXTEENTH);
        force dut.hit = 1'bx;
        force dut.edge_meta = 1'bx;
        @(posedge CLK);
        #(SIXTEENTH);
        release dut.hit;
        release dut.edge_meta;
        expect_that(WUP === 1'b0 && dut.state !== 3'bx, "WUP falls with an edge unknown in flight");
        wait_listening();
    endtask
`endif

    // HOLD bits moved on either side of one clock edge, so the synchroniser
    // holds a mixed value for a period. WUP must stay high for the shorter of
    // the two holds.
    task automatic skewed_hold(int from_hold, int to_hold, logic [2:0] first_bits, int code);
        logic [2:0] target;
        int shorter;
        target = to_hold[2:0];
        shorter = 2 << ((from_hold < to_hold) ? from_hold : to_hold);
        scenario = code;
        HOLD = from_hold[2:0];
        wait_listening();
        to_phase(SIXTEENTH);
        cmp_edge();

        wait_cycles(WINDOW_OPEN + 5);
        #(PERIOD - PERIOD / 32.0);
        HOLD = (HOLD & ~first_bits) | (target & first_bits);
        #(PERIOD / 16.0);
        HOLD = target;

        wait_cycles(shorter - 4);
        #(SETTLE + 1.0);
        expect_that(WUP === 1'b1, "no early fall on a mixed HOLD value");
        wait_listening();
    endtask

    task automatic metastable_cases();
`ifndef GATE_BENCH
        unknown_in_flight(0, 700);
        unknown_in_flight(7, 701);
`endif
        skewed_hold(4, 3, 3'b100, 710);
        skewed_hold(4, 3, 3'b011, 711);
        skewed_hold(3, 4, 3'b100, 712);
        skewed_hold(3, 4, 3'b011, 713);
        skewed_hold(6, 5, 3'b001, 714);
        skewed_hold(6, 5, 3'b010, 715);
    endtask

    task automatic both_bits();
        scenario = 400;
        HOLD = 3'd1;
        wait_listening();
        to_phase(random_phase());
        CMP[1] = ~CMP[1];
        wait_cycles(60);
        to_phase(random_phase());
        CMP[1] = ~CMP[1];
        wait_cycles(60);
        to_phase(random_phase());
        CMP = ~CMP;
        wait_cycles(60);
    endtask

    // RANDOM CASES
    task automatic random_run(int actions);
        int choice;
        scenario = 500;
        for (int index = 0; index < actions; index++) begin
            choice = random_range(0, 99);
            if (choice < 70) begin
                if (random_range(0, 3) == 0) wait_cycles(random_range(1, 300));
                else                         wait_cycles(random_range(0, 40));
                #(random_phase());
                case (random_range(0, 4))
                    0:       CMP[0] = ~CMP[0];
                    1:       CMP[1] = ~CMP[1];
                    2:       CMP = ~CMP;
                    default: cmp_edge();
                endcase
            end else if (choice < 90) begin
                wait_cycles(random_range(0, 50));
                #(random_phase());
                HOLD = 3'(random_range(0, 7));
            end else if (choice < 95) begin
                // short CMP pulse, both edges inside one period
                wait_cycles(random_range(0, 20));
                #(random_phase() / 2.0);
                cmp_edge();
                #(random_range(10, 5000));
                edge_count = edge_count - 1;
                cmp_edge();
            end else begin
                wait_cycles(random_range(0, 100));
                #(random_phase());
                pulse_reset(random_range(0, 1), real'(random_range(20, 4 * 30518)));
            end
        end
        wait_cycles(400);
    endtask

    // RESET AT POWER-UP
    function automatic int unknown_outputs();
        logic [5:0] outputs;
        int count;
        outputs = dut_outputs();
        count = 0;
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count = count + 1;
        end
        return count;
    endfunction

    // EN is high from the start, as on a supply ramp under a running
    // microcontroller, so only BIAS_OK resets the controller. It clocks in an
    // unknown state until BIAS_OK falls.
    task automatic reset_from_unknown();
        int edges;
        wait_cycles(3);
        #(0.3 * PERIOD);
        BIAS_OK = 1'b0;
        checking = 1'b1;
        #(SETTLE);
        reset_unknowns = reset_unknowns + unknown_outputs();
        compare(6'b000111, scenario);
        #(1.5 * PERIOD);
        BIAS_OK = 1'b1;

        edges = 0;
        while (ARMED !== 1'b1 && edges < 60) begin
            @(posedge CLK);
            #(SETTLE + 1.0);
            edges = edges + 1;
            reset_unknowns = reset_unknowns + unknown_outputs();
        end
        expect_that(edges == 42, "ARMED 40 periods after the reset is released");
        for (int count = 0; count < 20; count++) begin
            @(posedge CLK);
            #(SETTLE + 1.0);
            reset_unknowns = reset_unknowns + unknown_outputs();
        end
    endtask

`ifndef GATE_BENCH
    // The state a ramp can leave behind (ARMED, WUP and a silence count near
    // its end) is set by force and release, then cleared by BIAS_OK alone.
    task automatic reset_from_state(int code);
        scenario = code;
        checking = 1'b0;
        to_phase(SIXTEENTH);
        force dut.state = dut.AWAKE;
        force dut.silence = 9'd250;
        force dut.armed = 1'b1;
        force dut.wake = 1'b1;
        force dut.capture_clear = 1'b0;
        #1;
        release dut.state;
        release dut.silence;
        release dut.armed;
        release dut.wake;
        release dut.capture_clear;
        expect_that(WUP === 1'b1 && ARMED === 1'b1, "state set before the reset");

        #(PERIOD / 4.0);
        last_wup_change = -1.0;
        BIAS_OK = 1'b0;
        checking = 1'b1;
        #1;
        compare(6'b000111, scenario);
        #(2.0 * PERIOD);
        BIAS_OK = 1'b1;
        wait_listening();
    endtask
`endif

    initial begin
        $timeformat(-6, 3, " us", 0);
        reset_from_unknown();
`ifndef GATE_BENCH
        // A netlist's flops hold their state inside the kit's primitives, where
        // a force on a net can't set it. Every flop starts unknown there, so
        // reset_from_unknown already clears a state left by a ramp.
        reset_from_state(60);
`endif

        edge_trains();
        burst_then_shortest_hold();
        hold_changes();
        directed_resets();
        stepped_edges();
        metastable_cases();
        both_bits();
        random_run(600);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        if (trace != 0) begin
            $fdisplay(trace, "end %0d", trace_lines);
            $fclose(trace);
        end
        $finish;
    end

endmodule
