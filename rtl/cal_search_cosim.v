// ==============================================================================
// cal_search_cosim.v  Packed-port wrapper of cal_search for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// The wrapper generator of ngspice reorders ports, so every input and every
// output travels in one vector. The d_cosim port lists run from the most
// significant bit down.
module cal_search_cosim (
    input  wire [7:0] din,
    output wire [7:0] dout
);

    cal_search search (
        .clk        (din[0]),
        .en         (din[1]),
        .cmp        (din[2]),
        .force_code (din[3]),
        .fcode      (din[7:4]),
        .b          (dout[3:0]),
        .sel        (dout[4]),
        .trk        (dout[5]),
        .det_en     (dout[6]),
        .busy       (dout[7])
    );

endmodule
