// d_cosim takes each vector msb first: adut [clk rst_n start sat] [code3 code2 code1 code0 done nosat fault] dut
module portis_sar_cosim (
    input  logic [3:0] in,
    output logic [6:0] out
);

    portis_sar sar (
        .clk   (in[3]),
        .rst_n (in[2]),
        .start (in[1]),
        .sat   (in[0]),
        .code  (out[6:3]),
        .done  (out[2]),
        .nosat (out[1]),
        .fault (out[0])
    );

endmodule
