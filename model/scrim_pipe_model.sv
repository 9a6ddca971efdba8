// scrim-pipe analog core, real-number model

`timescale 1ns/1ps

module scrim_pipe_model #(
    parameter real VREF = 0.6
) (
    input  real        vin,        // differential input, V
    input  logic       clk,
    input  logic       cal1,
    input  logic       tneg1,
    input  logic       force1,
    input  logic       force1_h,
    input  logic       force1_l,
    input  logic       cal2,
    input  logic       tneg2,
    input  logic       force2,
    input  logic       force2_h,
    input  logic       force2_l,
    input  logic       dith,
    output logic [5:0] comp_h,
    output logic [5:0] comp_l,
    output logic [6:0] flash
);

    // stage parameters: closed-loop gain factor, capacitor units, thresholds
    real gain   [6] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0};
    real cap_a  [6] = '{0.5, 0.5, 0.5, 0.5, 0.5, 0.5};    // in units of Cf
    real cap_b  [6] = '{0.5, 0.5, 0.5, 0.5, 0.5, 0.5};
    real thr_h  [6] = '{0.15, 0.15, 0.15, 0.15, 0.15, 0.15};
    real thr_l  [6] = '{-0.15, -0.15, -0.15, -0.15, -0.15, -0.15};
    real flash_thr [7];
    real residue [6];
    logic dith_held;

    initial begin
        comp_h = '0;
        comp_l = '0;
        flash  = '0;
        dith_held = 1'b0;
        for (int i = 0; i < 6; i++) residue[i] = 0.0;
        for (int i = 0; i < 7; i++) flash_thr[i] = (i - 3) * VREF / 4.0;
    end

    // flip-around residue of one stage
    function automatic real mdac(input int k, input real x, input logic h, input logic l);
        real sign_a, sign_b;
        sign_a = l ? 1.0 : -1.0;
        sign_b = h ? 1.0 : -1.0;
        return gain[k] * ((1.0 + cap_a[k] + cap_b[k]) * x - (sign_a * cap_a[k] + sign_b * cap_b[k]) * VREF);
    endfunction

    // one stage decision and residue
    task automatic convert(input int k, input real x, input logic forced, input logic fh, input logic fl);
        logic h, l;
        comp_h[k] = (x > thr_h[k]);
        comp_l[k] = (x > thr_l[k]);
        h = forced ? fh : comp_h[k];
        l = forced ? fl : comp_l[k];
        residue[k] = mdac(k, x, h, l);
    endtask

    // odd stages and the flash decide at the end of the high phase
    // The flash takes DITH on its strobe a period ahead, so it decides with
    // the dither of the previous period.
    always @(negedge clk) begin
        real stage1_in;
        stage1_in = cal1 ? (tneg1 ? -VREF / 4.0 : VREF / 4.0) : vin;
        for (int i = 0; i < 7; i++)
            flash[i] = (residue[5] > flash_thr[i] + (dith_held ? VREF / 8.0 : 0.0));
        dith_held = dith;
        convert(4, residue[3], 1'b0, 1'b0, 1'b0);
        convert(2, residue[1], 1'b0, 1'b0, 1'b0);
        convert(0, stage1_in, force1, force1_h, force1_l);
    end

    // even stages decide at the end of the low phase
    always @(posedge clk) begin
        real stage2_in;
        stage2_in = cal2 ? (tneg2 ? -VREF / 4.0 : VREF / 4.0) : residue[0];
        convert(5, residue[4], 1'b0, 1'b0, 1'b0);
        convert(3, residue[2], 1'b0, 1'b0, 1'b0);
        convert(1, stage2_in, force2, force2_h, force2_l);
    end

endmodule
