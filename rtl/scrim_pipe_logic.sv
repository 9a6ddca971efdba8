// scrim-pipe digital top

module scrim_pipe_logic #(
    parameter int AVG_LOG2 = 1
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              test,
    input  logic [5:0]        comp_h,
    input  logic [5:0]        comp_l,
    input  logic [6:0]        flash,
    output logic [8:0]        dout,
    output logic              dvalid,
    output logic [5:0]        code_h,
    output logic [5:0]        code_l,
    output logic [2:0]        flash_code,
    output logic              cal1,
    output logic              tneg1,
    output logic              force1,
    output logic              force1_h,
    output logic              force1_l,
    output logic              cal2,
    output logic              tneg2,
    output logic              force2,
    output logic              force2_h,
    output logic              force2_l,
    output logic              dith,
    output logic              caldone,
    output logic signed [15:0] w1_pos,
    output logic signed [15:0] w1_neg,
    output logic signed [15:0] w2_pos,
    output logic signed [15:0] w2_neg
);

    logic [2:0] fill;

    align u_align (
        .clk, .rst_n, .comp_h, .comp_l, .flash,
        .code_h, .code_l, .flash_code, .raw(dout)
    );

    cal_seq #(.AVG_LOG2(AVG_LOG2)) u_cal_seq (
        .clk, .rst_n, .test, .code_h, .code_l, .flash_code,
        .cal1, .tneg1, .force1, .force1_h, .force1_l,
        .cal2, .tneg2, .force2, .force2_h, .force2_l,
        .dith, .done(caldone),
        .w1_pos, .w1_neg, .w2_pos, .w2_neg
    );

    // hold DVALID low until the first whole sample is aligned
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)          fill <= '0;
        else if (!fill[2])   fill <= fill + 1'b1;

    assign dvalid = fill[2];

endmodule
