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
