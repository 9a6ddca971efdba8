// Logic wrapper for ngspice co-simulation

`timescale 1ns/1ps

module scrim_pipe_cosim (
    input  logic [21:0] din,
    output logic [11:0] dout
);

    logic       rst_n, test, clk, dvalid, caldone;
    logic [5:0] comp_h, comp_l, code_h, code_l;
    logic [6:0] flash;
    logic [8:0] raw;
    logic [2:0] flash_code;
    logic       cal1, tneg1, force1, force1_h, force1_l;
    logic       cal2, tneg2, force2, force2_h, force2_l, dith;
    logic signed [15:0] w1_pos, w1_neg, w2_pos, w2_neg;

    // d_cosim lists the first node as the most significant bit
    assign {rst_n, test, clk, comp_h, comp_l, flash} = din;
    assign dout = {cal1, tneg1, force1, force1_h, force1_l,
                   cal2, tneg2, force2, force2_h, force2_l, dith, caldone};

    scrim_pipe_logic #(.AVG_LOG2(1)) u_logic (
        .clk, .rst_n, .test, .comp_h, .comp_l, .flash,
        .dout(raw), .dvalid, .code_h, .code_l, .flash_code,
        .cal1, .tneg1, .force1, .force1_h, .force1_l,
        .cal2, .tneg2, .force2, .force2_h, .force2_l,
        .dith, .caldone, .w1_pos, .w1_neg, .w2_pos, .w2_neg
    );

    int codes_file, trace_file, sample;
    logic caldone_seen;

    initial begin
        codes_file = $fopen("codes.txt", "w");
        trace_file = $fopen("trace.txt", "w");
        sample = 0;
        caldone_seen = 1'b0;
    end

    // report progress every ten periods
    always @(posedge clk)
        if (sample % 10 == 0) begin
            $display("period %0d", sample);
            $fflush();
        end

    // write every aligned word, and the converted ones after calibration
    always @(posedge clk) begin
        sample <= sample + 1;
        if (dvalid) begin
            $fdisplay(trace_file, "%0d %b %b %0d %0d %b %b", sample, code_h, code_l, flash_code, raw, caldone, dith);
            $fflush(trace_file);
        end
        if (dvalid && caldone_seen) begin
            $fdisplay(codes_file, "%0d %b %b %0d", sample, code_h, code_l, flash_code);
            $fflush(codes_file);
        end
    end

    // write the weight registers once calibration is done
    always @(posedge clk)
        if (caldone && !caldone_seen) begin
            int weights_file;
            caldone_seen <= 1'b1;
            weights_file = $fopen("weights.txt", "w");
            $fdisplay(weights_file, "w1_pos %0d", w1_pos);
            $fdisplay(weights_file, "w1_neg %0d", w1_neg);
            $fdisplay(weights_file, "w2_pos %0d", w2_pos);
            $fdisplay(weights_file, "w2_neg %0d", w2_neg);
            $fclose(weights_file);
        end

endmodule
