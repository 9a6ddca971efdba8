// Logic testbench around the real-number model

`timescale 1ns/1ps

module tb_logic;

    localparam real LSB9_W = 64.0;     // weight units per LSB9

    logic clk = 1'b0;
    logic rst_n;
    logic test = 1'b0;
    real  vin = 0.0;
    int   failures = 0;
    int   case_failures = 0;
    int   unknowns = 0;

    logic [5:0] comp_h, comp_l, code_h, code_l;
    logic [6:0] flash;
    logic [8:0] dout;
    logic [2:0] flash_code;
    logic dvalid, cal1, tneg1, force1, force1_h, force1_l;
    logic cal2, tneg2, force2, force2_h, force2_l, dith, caldone;
    logic signed [15:0] w1_pos, w1_neg, w2_pos, w2_neg;

    scrim_pipe_model u_model (
        .vin, .clk, .cal1, .tneg1, .force1, .force1_h, .force1_l,
        .cal2, .tneg2, .force2, .force2_h, .force2_l, .dith,
        .comp_h, .comp_l, .flash
    );

    scrim_pipe_logic #(.AVG_LOG2(1)) u_logic (
        .clk, .rst_n, .test, .comp_h, .comp_l, .flash,
        .dout, .dvalid, .code_h, .code_l, .flash_code,
        .cal1, .tneg1, .force1, .force1_h, .force1_l,
        .cal2, .tneg2, .force2, .force2_h, .force2_l,
        .dith, .caldone, .w1_pos, .w1_neg, .w2_pos, .w2_neg
    );

    always #50 clk = !clk;

    // check one weight against its expected value
    task automatic expect_weight(input string name, input logic signed [15:0] got, input real want, input real tolerance);
        real error;
        error = $itor(got) / LSB9_W - want;
        if (error > tolerance || error < -tolerance) begin
            case_failures++;
            $display("FAIL %s = %0.3f LSB9, expected %0.3f", name, $itor(got) / LSB9_W, want);
        end else begin
            $display("ok   %s = %0.3f LSB9, expected %0.3f", name, $itor(got) / LSB9_W, want);
        end
    endtask

    // count unknown bits on every output
    task automatic count_unknowns();
        logic [127:0] outputs;
        outputs = {dout, dvalid, code_h, code_l, flash_code, cal1, tneg1, force1, force1_h, force1_l,
                   cal2, tneg2, force2, force2_h, force2_l, dith, caldone, w1_pos, w1_neg, w2_pos, w2_neg};
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
    endtask

    // ideal codes of one sample, worked out here apart from the model
    task automatic reference_codes(input real x, output logic [5:0] h, output logic [5:0] l,
                                   output logic [2:0] f, output logic [8:0] value);
        real r;
        r = x;
        value = '0;
        for (int k = 0; k < 6; k++) begin
            h[k] = (r > 0.15);
            l[k] = (r > -0.15);
            value = value + ((9'(h[k]) + 9'(l[k])) << (7 - k));
            r = 2.0 * r - ($itor(h[k]) + $itor(l[k]) - 1.0) * 0.6;
        end
        f = '0;
        for (int i = 0; i < 7; i++)
            if (r > (i - 3) * 0.15) f++;
        value = value + 9'(f);
    endtask

    // convert a random sequence and check every word at its latency
    // A new input is set after each rising edge and stage one takes it on the
    // falling edge. Rising edge four captures its flash code, so the whole
    // aligned word stands from there until edge five reads it.
    task automatic conversion_case(input string name);
        localparam int SAMPLES = 48;
        real values [SAMPLES];
        logic [5:0] h, l;
        logic [2:0] f;
        logic [8:0] value;
        int seed;
        $display("case %s", name);
        case_failures = 0;
        for (int k = 0; k < 6; k++) begin
            u_model.gain[k] = 1.0;
            u_model.cap_a[k] = 0.5;
            u_model.cap_b[k] = 0.5;
        end
        seed = 7;
        for (int i = 0; i < SAMPLES; i++)
            values[i] = ($itor($urandom(seed) % 2000) - 999.5) * 0.00057;
        for (int i = 0; i < SAMPLES + 4; i++) begin
            @(posedge clk);
            #1;
            if (i >= 4) begin
                reference_codes(values[i - 4], h, l, f, value);
                if (code_h !== h || code_l !== l || flash_code !== f || dout !== value) begin
                    case_failures++;
                    $display("FAIL word %0d: %b %b %0d %0d, expected %b %b %0d %0d",
                             i - 4, code_h, code_l, flash_code, dout, h, l, f, value);
                end
            end
            if (i < SAMPLES) vin = values[i];
        end
        vin = 0.0;
        if (case_failures > 0) failures++;
        $display("result %s: %s", name, case_failures > 0 ? "fail" : "pass");
    endtask

    // force bubbled thermometer words into the flash register
    logic [6:0] bubble_word;

    task automatic bubble_case(input string name);
        logic [6:0] words [3] = '{7'b0101111, 7'b0011011, 7'b1000001};
        int want [3] = '{5, 4, 2};
        $display("case %s", name);
        case_failures = 0;
        for (int i = 0; i < 3; i++) begin
            @(negedge clk);
            bubble_word = words[i];
            force u_logic.u_align.flash_q = bubble_word;
            #1;
            release u_logic.u_align.flash_q;
            if (flash_code !== 3'(want[i])) begin
                case_failures++;
                $display("FAIL bubble %b: flash code %0d, expected %0d", words[i], flash_code, want[i]);
            end
        end
        if (case_failures > 0) failures++;
        $display("result %s: %s", name, case_failures > 0 ? "fail" : "pass");
    endtask

    // calibrate and compare with the model's true weights
    task automatic calibrate_case(input string name);
        real g1, g2, a1, b1, a2, b2;
        g1 = u_model.gain[0];  a1 = u_model.cap_a[0];  b1 = u_model.cap_b[0];
        g2 = u_model.gain[1];  a2 = u_model.cap_a[1];  b2 = u_model.cap_b[1];
        $display("case %s", name);
        case_failures = 0;
        test = 1'b1;
        wait (caldone);
        @(posedge clk);
        expect_weight("w2_pos", w2_pos, 2.0 * g2 * b2 * 64.0, 0.5);
        expect_weight("w2_neg", w2_neg, -2.0 * g2 * a2 * 64.0, 0.5);
        expect_weight("w1_pos", w1_pos, 2.0 * g1 * b1 * g2 * (1.0 + a2 + b2) * 64.0, 0.5);
        expect_weight("w1_neg", w1_neg, -2.0 * g1 * a1 * g2 * (1.0 + a2 + b2) * 64.0, 0.5);
        if (case_failures > 0) failures++;
        $display("result %s: %s", name, case_failures > 0 ? "fail" : "pass");
        test = 1'b0;
        repeat (4) @(posedge clk);
    endtask

    initial begin
        // assert reset from time zero, so the negative edge reaches every register
        $display("reset test");
        rst_n = 1'b0;
        #1;
        count_unknowns();
        repeat (3) @(posedge clk);
        #1;
        count_unknowns();
        rst_n = 1'b1;

        // conversion and encoding with ideal stages
        conversion_case("conversion");
        bubble_case("flash_bubbles");

        // ideal stages
        calibrate_case("ideal");

        // 0.1% gain error on stage two
        u_model.gain[1] = 0.999;
        calibrate_case("stage_two_gain");

        // gain errors and 3-sigma-like capacitor mismatch on both stages
        u_model.gain[0] = 0.9977;
        u_model.gain[1] = 0.9980;
        u_model.cap_a[0] = 0.503;
        u_model.cap_b[0] = 0.4985;
        u_model.cap_a[1] = 0.4975;
        u_model.cap_b[1] = 0.502;
        calibrate_case("gain_and_mismatch");

        $display("cases failed: %0d", failures);
        $display("unknown bits after reset: %0d", unknowns);
        $display("end of test");
        $finish;
    end

    // bound the run by clock count
    initial begin
        repeat (2000) @(posedge clk);
        $display("timeout after 2000 periods");
        $finish;
    end

endmodule
