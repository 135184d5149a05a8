// PGA phase and gain control

module pga_ctrl (
    input  logic p1,
    input  logic p1e,
    input  logic p2,
    input  logic p2e,
    input  logic g1,
    input  logic g0,
    input  logic rst_n,
    output logic rs,
    output logic sa,
    output logic sb,
    output logic sc,
    output logic sd,
    output logic va,
    output logic vb,
    output logic vc,
    output logic vd,
    output logic eb,
    output logic ec,
    output logic ed,
    output logic fv,
    output logic fo,
    output logic c1,
    output logic c2,
    output logic sh
);

    logic [1:0] code;
    logic run;
    logic en_b, en_c, en_d;

    // Gain code and run flag
    // Both change on the falling edge of p2, between phases, so a new code or a released reset
    // takes effect from the next p1.
    always_ff @(negedge p2 or negedge rst_n) begin
        if (!rst_n) begin
            code <= 2'b00;
            run  <= 1'b0;
        end else begin
            code <= {g1, g0};
            run  <= 1'b1;
        end
    end

    // Group enables
    assign en_b = code != 2'b00;
    assign en_c = code[1];
    assign en_d = code == 2'b11;

    // Sampling phase
    assign rs = p1e | !run;
    assign sa = p1 & run;
    assign sb = p1 & run & en_b;
    assign sc = p1 & run & en_c;
    assign sd = p1 & run & en_d;
    assign fv = p1 | !run;

    // Amplify phase
    // A disabled group keeps its bottom plate on vcm in both phases.
    assign va = run & p2;
    assign vb = run & (p2 | !en_b);
    assign vc = run & (p2 | !en_c);
    assign vd = run & (p2 | !en_d);
    assign fo = p2 | !run;

    // Top plates of groups B to D
    assign eb = en_b;
    assign ec = en_c;
    assign ed = en_d;

    // CMFB and output short
    // Until the first p2 after reset, c1 and c2 are both closed, which joins vcmfb to vbc, and fv
    // and fo hold both outputs at vcm through Cf's plate switches. The sense capacitors then start
    // with their steady-state charge, so the output CM needs no warm-up from an arbitrary vcmfb.
    assign c1 = p1 | !run;
    assign c2 = p2e | !run;
    assign sh = p1 | !run;

endmodule
