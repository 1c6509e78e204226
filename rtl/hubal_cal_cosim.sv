`timescale 1ns/1ps

// One input and one output vector for d_cosim, which may reorder ports
module hubal_cal_cosim (
    input  logic [3:0] din,
    output logic [10:0] dout
);

    hubal_cal cal (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cal_en(din[2]),
        .cmp   (din[3]),
        .code  (dout[4:0]),
        .done  (dout[5]),
        .pd    (dout[6]),
        .rst   (dout[7]),
        .conn  (dout[8]),
        .flp   (dout[9]),
        .swp   (dout[10])
    );

endmodule
