// The decoder turns the 4-bit gain code into the R_S select (one-hot or zero)
// and the shunt enables (thermometer) of the Dewpa core. Four latches follow
// gain_code while gain_load is high and hold it when gain_load falls, and
// rst_n clears them to code 0 (-5 dB) at once. We latch the raw code and decode
// behind the latches, so the cleared state needs only reset-to-zero latch cells.
// pd passes straight to sleep and sleep_n for the analog cells' power-down switches,
// without a latch, so the latches keep their code through power-down.

module dewpa_decoder (
    input  logic [3:0] gain_code,
    input  logic       gain_load,
    input  logic       rst_n,
    input  logic       pd,
    output logic [1:0] rs_sel,
    output logic [2:0] sh_en,
    output logic       sleep,
    output logic       sleep_n
);

    logic [3:0] code_held;
    logic [3:0] code;
    logic [3:0] distance;
    logic [1:0] coarse;
    logic [1:0] fine;

    // code latches
    always_latch begin
        if (!rst_n)
            code_held <= 4'd0;
        else if (gain_load)
            code_held <= gain_code;
    end

    // codes above 10 read as 10
    assign code = (code_held > 4'd10) ? 4'd10 : code_held;
    assign distance = 4'd10 - code;
    assign coarse = distance[3:2];
    assign fine = distance[1:0];

    // coarse step: R_S select
    always_comb begin
        case (coarse)
            2'd0:    rs_sel = 2'b01;
            2'd1:    rs_sel = 2'b10;
            default: rs_sel = 2'b00;
        endcase
    end

    // fine step: shunt thermometer
    always_comb begin
        case (fine)
            2'd0: sh_en = 3'b000;
            2'd1: sh_en = 3'b001;
            2'd2: sh_en = 3'b011;
            2'd3: sh_en = 3'b111;
        endcase
    end

    // power-down, a buffer and an inverter in the netlist
    assign sleep = pd;
    assign sleep_n = ~pd;

endmodule
