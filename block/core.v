// core block: first-release row cells only; the clock comes from a port through two inverters until the clock gate exists
module core (
    input  wire       CLK,
    input  wire [3:0] D,
    input  wire [2:0] E,
    output wire       GCLK,
    output wire       GCLKB,
    output wire [3:0] QB,
    output wire       Q
);

    wire [2:0] launched;
    wire chain;
    wire result;

    aglay_inv_1 u_gclkb (.A(CLK), .Y(GCLKB));
    aglay_inv_1 u_gclk (.A(GCLKB), .Y(GCLK));

    // launch latches open while GCLK is 0, the domino chain evaluates while it is 1
    aglay_dlat_1 u_launch0 (.D(E[0]), .GATE(GCLKB), .Q(launched[0]));
    aglay_dlat_1 u_launch1 (.D(E[1]), .GATE(GCLKB), .Q(launched[1]));
    aglay_dlat_1 u_launch2 (.D(E[2]), .GATE(GCLKB), .Q(launched[2]));

    aglay_dand2_1 u_dom0 (.CLK(GCLK), .A(launched[0]), .B(launched[1]), .Y(chain));
    aglay_dand2_1 u_dom1 (.CLK(GCLK), .A(chain), .B(launched[2]), .Y(result));

    // capture latch closes on the falling GCLK that starts the precharge
    aglay_dlat_1 u_capture (.D(result), .GATE(GCLK), .Q(Q));

    aglay_inv_1 u_data0 (.A(D[0]), .Y(QB[0]));
    aglay_inv_1 u_data1 (.A(D[1]), .Y(QB[1]));
    aglay_inv_1 u_data2 (.A(D[2]), .Y(QB[2]));
    aglay_inv_1 u_data3 (.A(D[3]), .Y(QB[3]));

endmodule
