// Code alignment

module align (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] comp_h,
    input  logic [5:0] comp_l,
    input  logic [6:0] flash,
    output logic [5:0] code_h,
    output logic [5:0] code_l,
    output logic [2:0] flash_code,
    output logic [8:0] raw
);

    // even stages, half a period after their decision
    logic [2:0] even_h_n, even_l_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            even_h_n <= '0;
            even_l_n <= '0;
        end else begin
            even_h_n <= {comp_h[5], comp_h[3], comp_h[1]};
            even_l_n <= {comp_l[5], comp_l[3], comp_l[1]};
        end

    // rising-edge capture and delay lines
    // Odd stages and the flash decide on the falling edge, even stages on the
    // rising edge. Sample n, taken by stage one in period n, is complete once
    // rising edge n + 4 captures its flash code, and is read on edge n + 5.
    logic [3:0] s1_h, s1_l;
    logic [2:0] s2_h, s2_l, s3_h, s3_l;
    logic [1:0] s4_h, s4_l, s5_h, s5_l;
    logic       s6_h, s6_l;
    logic [6:0] flash_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {s1_h, s1_l}             <= '0;
            {s2_h, s2_l, s3_h, s3_l} <= '0;
            {s4_h, s4_l, s5_h, s5_l} <= '0;
            {s6_h, s6_l}             <= '0;
            flash_q                  <= '0;
        end else begin
            s1_h    <= {s1_h[2:0], comp_h[0]};
            s1_l    <= {s1_l[2:0], comp_l[0]};
            s2_h    <= {s2_h[1:0], even_h_n[0]};
            s2_l    <= {s2_l[1:0], even_l_n[0]};
            s3_h    <= {s3_h[1:0], comp_h[2]};
            s3_l    <= {s3_l[1:0], comp_l[2]};
            s4_h    <= {s4_h[0], even_h_n[1]};
            s4_l    <= {s4_l[0], even_l_n[1]};
            s5_h    <= {s5_h[0], comp_h[4]};
            s5_l    <= {s5_l[0], comp_l[4]};
            s6_h    <= even_h_n[2];
            s6_l    <= even_l_n[2];
            flash_q <= flash;
        end

    // aligned word, valid for one period after each rising edge
    assign code_h = {s6_h, s5_h[1], s4_h[1], s3_h[2], s2_h[2], s1_h[3]};
    assign code_l = {s6_l, s5_l[1], s4_l[1], s3_l[2], s2_l[2], s1_l[3]};

    // count ones, so a bubble moves the code by one at most
    always_comb begin
        flash_code = '0;
        for (int i = 0; i < 7; i++)
            flash_code = flash_code + {2'b00, flash_q[i]};
    end

    // nominal value: sum of (h + l) * 2^(8-k) plus the flash code
    always_comb begin
        raw = {6'b0, flash_code};
        for (int k = 0; k < 6; k++)
            raw = raw + (({8'b0, code_h[k]} + {8'b0, code_l[k]}) << (7 - k));
    end

endmodule
