// ============================================================================
// seq_cosim.sv    sequencer wrapper with one vector each way for d_cosim
// ============================================================================
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [6:0]  din,
    output logic [13:0] dout
);

    sequencer u_sequencer (
        .clk     (din[6]),
        .rst_n   (din[5]),
        .speed   (din[4]),
        .start   (din[3]),
        .sck     (din[2]),
        .sdi     (din[1]),
        .sload   (din[0]),
        .ph      (dout[13]),
        .win     (dout[12]),
        .code    (dout[11:6]),
        .sgn     (dout[5]),
        .rst_csa (dout[4]),
        .clamp   (dout[3]),
        .rst_int (dout[2]),
        .valid   (dout[1]),
        .speed_q (dout[0])
    );

endmodule
