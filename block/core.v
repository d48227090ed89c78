// core block: first-release row cells only
module core (
    input  wire       CLK,
    input  wire [3:0] D,
    output wire       GCLK,
    output wire       GCLKB,
    output wire [3:0] QB
);

    aglay_inv_1 u_gclkb (.A(CLK), .Y(GCLKB));
    aglay_inv_1 u_gclk (.A(GCLKB), .Y(GCLK));

    aglay_inv_1 u_data0 (.A(D[0]), .Y(QB[0]));
    aglay_inv_1 u_data1 (.A(D[1]), .Y(QB[1]));
    aglay_inv_1 u_data2 (.A(D[2]), .Y(QB[2]));
    aglay_inv_1 u_data3 (.A(D[3]), .Y(QB[3]));

endmodule
