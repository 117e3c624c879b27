// ============================================================================
// exponent_tb.sv
// Self-checking testbench of the exponent assembly
// ============================================================================

`timescale 1ns / 1ps

// Both runs reset at the start and again mid-run. Without +reset the decision
// lines go X from each strobe until they settle, so a register that takes a
// line at the wrong edge shows up as a mismatch. With +reset (the reset test)
// they stay clean, so every X or Z counted on the outputs comes from the
// registers.
module exponent_tb;

    // ------------------------------------------------------------------------
    // Clock plan
    // ------------------------------------------------------------------------

    localparam real PERIOD    = 250.0;
    localparam real PHI1_RISE = 2.0;
    localparam real PHI1_FALL = 121.0;
    localparam real PHI2_RISE = 127.0;
    localparam real PHI2_FALL = 246.0;
    localparam real STROBE    = 2.0;
    localparam real SETTLE    = 5.0;
    localparam int  SEED      = 20240611;

    // exp and valid are compared at these times after each falling edge of
    // phi2: inside the g2 settling window, after phi1 falls, inside the g1
    // and g3 settling window and just before the next update
    localparam int CHECKS = 7;

    function automatic real check_delay(input int index);
        case (index)
            0:       return 0.5;
            1:       return 3.0;
            2:       return 60.0;
            3:       return 125.5;
            4:       return 128.0;
            5:       return 200.0;
            default: return 249.5;
        endcase
    endfunction

    int cycles;
    bit reset_mode;
    bit planned = 1'b0;

    logic       phi1 = 1'b0;
    logic       phi2 = 1'b0;
    logic       rst_n;
    logic       g1, g2, g3;
    logic [2:0] exp;
    logic       valid;

    exponent dut (
        .phi1  (phi1),
        .phi2  (phi2),
        .rst_n (rst_n),
        .g1    (g1),
        .g2    (g2),
        .g3    (g3),
        .exp   (exp),
        .valid (valid)
    );

    // ------------------------------------------------------------------------
    // Decisions of every sample
    // ------------------------------------------------------------------------

    localparam int MAX_CYCLES = 1024;

    bit gain1 [MAX_CYCLES];
    bit gain2 [MAX_CYCLES];
    bit gain3 [MAX_CYCLES];
    string section [-1:MAX_CYCLES - 1];

    // reset windows as [assert, release) in ns
    real reset_from [2];
    real reset_to   [2];

    function automatic bit pattern(input int index);
        // 0 1 0 0 1 1 0 1 1 1 ... gives every one-cycle shift a mismatch
        int position;
        position = index % 10;
        return position == 1 || position == 4 || position == 5 || position >= 7;
    endfunction

    task automatic plan_decisions();
        int seed;
        int length;
        int sample;
        seed = SEED;
        length = cycles / 8;

        section[-1] = "none";
        for (sample = 0; sample < cycles; sample++) begin
            int part;
            bit toggle;
            bit rest;
            part   = sample / length;
            toggle = pattern(sample);
            rest   = part[0];
            case (part)
                0, 1: begin
                    gain1[sample] = toggle; gain2[sample] = rest; gain3[sample] = rest;
                    section[sample] = "g1 alone";
                end
                2, 3: begin
                    gain1[sample] = rest; gain2[sample] = toggle; gain3[sample] = rest;
                    section[sample] = "g2 alone";
                end
                4, 5: begin
                    gain1[sample] = rest; gain2[sample] = rest; gain3[sample] = toggle;
                    section[sample] = "g3 alone";
                end
                6: begin
                    gain1[sample] = toggle; gain2[sample] = toggle; gain3[sample] = toggle;
                    section[sample] = "together";
                end
                default: begin
                    gain1[sample] = $dist_uniform(seed, 0, 1);
                    gain2[sample] = $dist_uniform(seed, 0, 1);
                    gain3[sample] = $dist_uniform(seed, 0, 1);
                    section[sample] = "random";
                end
            endcase
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    function automatic real cycle_start(input int cycle);
        return cycle * PERIOD;
    endfunction

    initial begin
        int cycle;
        wait (planned);
        for (cycle = 0; cycle < cycles; cycle++) begin
            #(cycle_start(cycle) + PHI1_RISE - $realtime) phi1 = 1'b1;
            #(PHI1_FALL - PHI1_RISE)                      phi1 = 1'b0;
            #(PHI2_RISE - PHI1_FALL)                      phi2 = 1'b1;
            #(PHI2_FALL - PHI2_RISE)                      phi2 = 1'b0;
        end
    end

    // stages 1 and 3 strobe 2 ns before phi1 falls, stage 3 on the previous sample
    initial begin
        int cycle;
        wait (planned);
        g1 = 1'b0;
        g3 = 1'b0;
        for (cycle = 0; cycle < cycles; cycle++) begin
            #(cycle_start(cycle) + PHI1_FALL - STROBE - $realtime);
            if (!reset_mode) begin
                g1 = 1'bx;
                g3 = 1'bx;
            end
            #(STROBE + SETTLE);
            g1 = gain1[cycle];
            g3 = cycle > 0 ? gain3[cycle - 1] : 1'b0;
        end
    end

    // stage 2 strobes 2 ns before phi2 falls
    initial begin
        int cycle;
        wait (planned);
        g2 = 1'b0;
        for (cycle = 0; cycle < cycles; cycle++) begin
            #(cycle_start(cycle) + PHI2_FALL - STROBE - $realtime);
            if (!reset_mode)
                g2 = 1'bx;
            #(STROBE + SETTLE);
            g2 = gain2[cycle];
        end
    end

    initial begin
        int window;
        wait (planned);
        rst_n = 1'b0;
        for (window = 0; window < 2; window++) begin
            #(reset_from[window] - $realtime) rst_n = 1'b0;
            #(reset_to[window] - reset_from[window]) rst_n = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Reference model, one sample at a time
    // ------------------------------------------------------------------------

    // A sample counts when rst_n was high at its sampling instant (phi1
    // falling) and stayed high until its output edge, 1.5 periods later.
    real last_assert = -1.0;
    bit  taken [MAX_CYCLES];

    logic [2:0] exp_model   = 3'd0;
    logic       valid_model = 1'b0;

    always @(negedge rst_n) begin
        last_assert = $realtime;
        valid_model = 1'b0;
    end

    always @(negedge phi1) begin
        int cycle;
        cycle = $rtoi($realtime / PERIOD);
        taken[cycle] = (rst_n === 1'b1);
    end

    always @(negedge phi2) begin
        int cycle;
        int sample;
        cycle  = int'($floor($realtime / PERIOD));
        sample = cycle - 1;
        if (sample >= 0) begin
            exp_model   = 3'(2 * gain1[sample] + 2 * gain2[sample] + gain3[sample]);
            valid_model = taken[sample] && rst_n === 1'b1
                          && last_assert < sample * PERIOD + PHI1_FALL;
        end else begin
            valid_model = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int unknowns = 0;
    int checks   = 0;
    int valid_samples = 0;
    int shown    = 0;

    task automatic compare(input int sample);
        bit wrong;
        checks++;
        wrong = valid !== valid_model;
        if (valid_model === 1'b1) begin
            valid_samples++;
            wrong = wrong || exp !== exp_model;
        end
        if (wrong) begin
            failures++;
            if (shown < 20) begin
                shown++;
                $display("mismatch at %0.1f ns (sample %0d, %s): exp %b valid %b, expected exp %0d valid %b",
                         $realtime, sample, section[sample],
                         exp, valid, exp_model, valid_model);
            end
        end
    endtask

    initial begin
        int cycle;
        int index;
        wait (planned);
        for (cycle = 0; cycle < cycles; cycle++)
            for (index = 0; index < CHECKS; index++) begin
                #(cycle_start(cycle) + PHI2_FALL + check_delay(index) - $realtime);
                compare(cycle - 1);
            end
    end

    // X or Z on the outputs, every nanosecond from the first clock edge.
    // Icarus's $isunknown misreads a concatenation, so the bits are reduced.
    initial begin
        #(PHI1_RISE);
        forever begin
            if ((^{exp, valid}) === 1'bx)
                unknowns++;
            #1.0;
        end
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        reset_mode = $test$plusargs("reset");
        cycles = reset_mode ? 240 : 400;
        plan_decisions();

        // released during phi1, then during phi2 after the sampling instant
        reset_from[0] = 0.0;
        reset_to[0]   = 3 * PERIOD + 60.0;
        reset_from[1] = (cycles / 2) * PERIOD + 200.0;
        reset_to[1]   = (cycles / 2 + 2) * PERIOD + 180.0;
        planned = 1'b1;

        #(cycles * PERIOD + PHI2_FALL + 10.0);
        $display("mode = %s", reset_mode ? "reset" : "function");
        $display("checks = %0d", checks);
        $display("valid_checks = %0d", valid_samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("exponent_tb end");
        $finish;
    end

endmodule
