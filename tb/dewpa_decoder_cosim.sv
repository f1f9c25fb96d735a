// Decoder pins packed into one vector each way, for d_cosim in ngspice
`timescale 1ns / 1ns

// The shim maps the leftmost bit of each vector to the first XSPICE node, so the
// bench lists its nodes in the order of these concatenations.
module dewpa_decoder_cosim (
    input  wire [6:0] pins,
    output wire [5:0] controls
);

    wire [1:0] rs_sel;
    wire [2:0] sh_en;
    wire       sleep;
    wire       sleep_n;

    // the model has one power-down pin, which sleep drives
    dewpa_decoder decoder (
        .gain_code(pins[6:3]),
        .gain_load(pins[2]),
        .rst_n(pins[1]),
        .pd(pins[0]),
        .rs_sel(rs_sel),
        .sh_en(sh_en),
        .sleep(sleep),
        .sleep_n(sleep_n)
    );

    assign controls = {rs_sel, sh_en, sleep};

endmodule
