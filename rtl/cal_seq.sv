// Accuracy-bootstrapping sequencer

module cal_seq #(
    parameter int AVG_LOG2 = 1,
    parameter int START    = 20
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              test,
    input  logic [5:0]        code_h,
    input  logic [5:0]        code_l,
    input  logic [2:0]        flash_code,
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
    output logic              done,
    output logic signed [15:0] w1_pos,
    output logic signed [15:0] w1_neg,
    output logic signed [15:0] w2_pos,
    output logic signed [15:0] w2_neg
);

    // A setting issued on rising edge p is sample p, whose aligned word is
    // read on edge p + 5. Its flash used the dither set on edge p + 3.
    localparam int LAT = 5;
    localparam int AVG = 1 << AVG_LOG2;
    localparam logic signed [15:0] W1_NOMINAL = 16'sd8192;   // 128 LSB9, 6 fraction bits
    localparam logic signed [15:0] W2_NOMINAL = 16'sd4096;

    typedef enum logic [2:0] {WAIT, IDLE, RUN, DRAIN, SOLVE, DONE} state_t;

    typedef struct packed {
        logic       valid;
        logic       stage1;
        logic [1:0] code;     // 0: tap+ D=0, 1: tap+ D=+1, 2: tap- D=-1, 3: tap- D=0
    } setting_t;

    state_t               state;
    logic [4:0]           start_count;
    logic                 stage1;
    logic [1:0]           code;
    logic [AVG_LOG2:0]    repeat_count;
    logic [2:0]           drain_count;
    logic [1:0]           test_sync;
    setting_t             current;
    setting_t             tags [LAT];
    setting_t             oldest, newest;
    logic                 dith_prev;
    logic signed [23:0]   acc2 [4];
    logic signed [23:0]   acc1 [4];
    logic [AVG_LOG2:0]    stage2_pos [4];
    logic [AVG_LOG2:0]    stage2_neg [4];

    // synchronise the tester's input
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) test_sync <= '0;
        else        test_sync <= {test_sync[0], test};

    // setting for this edge
    always_comb begin
        current.valid  = (state == RUN);
        current.stage1 = stage1;
        current.code   = code;
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= WAIT;
            start_count  <= '0;
            stage1       <= 1'b0;
            code         <= '0;
            repeat_count <= '0;
            drain_count  <= '0;
        end else begin
            case (state)
                WAIT: begin
                    start_count <= start_count + 1'b1;
                    if (start_count == 5'(START - 1)) state <= IDLE;
                end
                IDLE:
                    if (test_sync[1]) begin
                        state        <= RUN;
                        stage1       <= 1'b0;
                        code         <= '0;
                        repeat_count <= '0;
                    end
                RUN:
                    if (repeat_count == (AVG_LOG2 + 1)'(AVG - 1)) begin
                        repeat_count <= '0;
                        code         <= code + 1'b1;
                        if (code == 2'd3) begin
                            stage1 <= 1'b1;
                            if (stage1) begin
                                state       <= DRAIN;
                                drain_count <= '0;
                            end
                        end
                    end else begin
                        repeat_count <= repeat_count + 1'b1;
                    end
                DRAIN: begin
                    drain_count <= drain_count + 1'b1;
                    if (drain_count == 3'(LAT)) state <= SOLVE;
                end
                SOLVE:
                    state <= DONE;
                DONE:
                    if (!test_sync[1]) state <= IDLE;
                default: state <= WAIT;
            endcase
        end

    // dither and setting pipeline
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dith      <= 1'b0;
            dith_prev <= 1'b0;
            for (int i = 0; i < LAT; i++) tags[i] <= '0;
        end else begin
            dith      <= (state == RUN || state == DRAIN) ? !dith : 1'b0;
            dith_prev <= dith;
            tags[0]   <= current;
            for (int i = 1; i < LAT; i++) tags[i] <= tags[i - 1];
        end

    assign oldest = tags[LAT - 1];
    assign newest = tags[0];

    // back-end value in LSB9/64: stages three to six, flash and dither half step
    logic signed [23:0] back_end;

    always_comb begin
        back_end = 24'(flash_code) <<< 6;
        for (int k = 2; k < 6; k++)
            back_end = back_end + ((24'(code_h[k]) + 24'(code_l[k])) <<< (13 - k));
        back_end = back_end + (dith_prev ? 24'sd32 : 24'sd0);
    end

    // stage two's weights from its sums, and stage one's with them
    // Stage one's samples are taken before stage two's weights are known, so
    // stage two's term enters through the count of each of its codes.
    logic signed [15:0] w2_pos_new, w2_neg_new;
    logic signed [31:0] total1 [4];

    always_comb begin
        w2_pos_new = 16'((acc2[0] - acc2[1]) >>> AVG_LOG2);
        w2_neg_new = 16'((acc2[3] - acc2[2]) >>> AVG_LOG2);
        for (int i = 0; i < 4; i++)
            total1[i] = 32'(acc1[i]) + $signed({1'b0, stage2_pos[i]}) * w2_pos_new
                                     + $signed({1'b0, stage2_neg[i]}) * w2_neg_new;
    end

    // accumulate and solve
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) begin
                acc2[i]       <= '0;
                acc1[i]       <= '0;
                stage2_pos[i] <= '0;
                stage2_neg[i] <= '0;
            end
            w1_pos <= W1_NOMINAL;
            w1_neg <= -W1_NOMINAL;
            w2_pos <= W2_NOMINAL;
            w2_neg <= -W2_NOMINAL;
        end else if (state == SOLVE) begin
            w2_pos <= w2_pos_new;
            w2_neg <= w2_neg_new;
            w1_pos <= 16'((total1[0] - total1[1]) >>> AVG_LOG2);
            w1_neg <= 16'((total1[3] - total1[2]) >>> AVG_LOG2);
            for (int i = 0; i < 4; i++) begin
                acc2[i]       <= '0;
                acc1[i]       <= '0;
                stage2_pos[i] <= '0;
                stage2_neg[i] <= '0;
            end
        end else if (oldest.valid && oldest.stage1) begin
            acc1[oldest.code] <= acc1[oldest.code] + back_end;
            if (code_h[1] && code_l[1])
                stage2_pos[oldest.code] <= stage2_pos[oldest.code] + 1'b1;
            if (!code_h[1] && !code_l[1])
                stage2_neg[oldest.code] <= stage2_neg[oldest.code] + 1'b1;
        end else if (oldest.valid) begin
            acc2[oldest.code] <= acc2[oldest.code] + back_end;
        end

    // stage one changes on the rising edge, where its sampling starts
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {cal1, tneg1, force1, force1_h, force1_l} <= '0;
        end else begin
            cal1     <= current.valid && current.stage1;
            tneg1    <= current.code[1];
            force1   <= current.valid && current.stage1;
            force1_h <= (current.code == 2'd1);
            force1_l <= (current.code != 2'd2);
        end

    // stage two samples in the low half, so its setting moves on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            {cal2, tneg2, force2, force2_h, force2_l} <= '0;
        end else begin
            cal2     <= newest.valid && !newest.stage1;
            tneg2    <= newest.code[1];
            force2   <= newest.valid && !newest.stage1;
            force2_h <= (newest.code == 2'd1);
            force2_l <= (newest.code != 2'd2);
        end

    assign done = (state == DONE);

endmodule
