// core block: first-release row cells only; the domino chain is fed from ports until the latches exist
module core (
    input  wire       CLK,
    input  wire [3:0] D,
    input  wire [2:0] E,
    output wire       GCLK,
    output wire       GCLKB,
    output wire [3:0] QB,
    output wire       Y
);

    wire chain;

    aglay_inv_1 u_gclkb (.A(CLK), .Y(GCLKB));
    aglay_inv_1 u_gclk (.A(GCLKB), .Y(GCLK));

    aglay_dand2_1 u_dom0 (.CLK(GCLK), .A(E[0]), .B(E[1]), .Y(chain));
    aglay_dand2_1 u_dom1 (.CLK(GCLK), .A(chain), .B(E[2]), .Y(Y));

    aglay_inv_1 u_data0 (.A(D[0]), .Y(QB[0]));
    aglay_inv_1 u_data1 (.A(D[1]), .Y(QB[1]));
    aglay_inv_1 u_data2 (.A(D[2]), .Y(QB[2]));
    aglay_inv_1 u_data3 (.A(D[3]), .Y(QB[3]));

endmodule
