// Decoder pins packed into one vector each way, for d_cosim in ngspice
`timescale 1ns / 1ns

// The shim maps the leftmost bit of each vector to the first XSPICE node, so the
// bench lists its nodes in the order of these concatenations.
module dewpa_decoder_cosim (
    input  wire [5:0] pins,
    output wire [4:0] controls
);

    wire [1:0] rs_sel;
    wire [2:0] sh_en;

    dewpa_decoder decoder (
        .gain_code(pins[5:2]),
        .gain_load(pins[1]),
        .rst_n(pins[0]),
        .rs_sel(rs_sel),
        .sh_en(sh_en)
    );

    assign controls = {rs_sel, sh_en};

endmodule
