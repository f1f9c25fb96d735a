// Reset of the decoder from unknown and floating inputs, with pd unknown or driven
`timescale 1ns / 1ps

module dewpa_decoder_reset_tb;

    logic [3:0] gain_code;
    logic       gain_load;
    logic       rst_n;
    logic       pd;
    logic [1:0] rs_sel;
    logic [2:0] sh_en;
    logic       sleep;
    logic       sleep_n;

    int unknown_outputs = 0;
    int samples = 0;

    dewpa_decoder dut (
        .gain_code(gain_code),
        .gain_load(gain_load),
        .rst_n(rst_n),
        .pd(pd),
        .rs_sel(rs_sel),
        .sh_en(sh_en),
        .sleep(sleep),
        .sleep_n(sleep_n)
    );

    // The latched outputs always count, and sleep and sleep_n only while pd is driven
    task automatic sample(input string state);
        logic [6:0] outputs;
        int count;
        int width;
        #10;
        outputs = {rs_sel, sh_en, sleep, sleep_n};
        width = (pd === 1'b0 || pd === 1'b1) ? 7 : 5;
        count = 0;
        for (int bit_index = 6; bit_index > 6 - width; bit_index--)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        if (count > 0)
            $display("unknown output: %0d bits, rs_sel = %b, sh_en = %b, sleep = %b, sleep_n = %b, pd = %b, %s",
                     count, rs_sel, sh_en, sleep, sleep_n, pd, state);
        unknown_outputs += count;
        samples++;
    endtask

    // One pass starts with every input but pd at the same unknown level (x or z)
    task automatic reset_pass(input logic level, input logic pd_level);
        gain_code = {4{level}};
        gain_load = level;
        rst_n = level;
        pd = pd_level;
        #50;

        // reset asserted while the other inputs are still unknown
        rst_n = 1'b0;
        sample($sformatf("rst_n low, other inputs %b", level));
        gain_load = 1'b0;
        sample($sformatf("rst_n low, gain_load low, gain_code %b", gain_code));
        gain_load = 1'b1;
        sample($sformatf("rst_n low, gain_load high, gain_code %b", gain_code));
        gain_load = 1'b0;
        sample($sformatf("rst_n low, gain_load low again, gain_code %b", gain_code));

        // reset released with gain_load low, then the code pins move
        rst_n = 1'b1;
        sample($sformatf("after reset, gain_load low, gain_code %b", gain_code));
        for (int code = 0; code < 16; code++) begin
            gain_code = code[3:0];
            sample($sformatf("after reset, gain_load low, gain_code %b", gain_code));
        end
        gain_code = 4'bxxxx;
        sample("after reset, gain_load low, gain_code x");
        gain_code = 4'bzzzz;
        sample("after reset, gain_load low, gain_code z");
        gain_code = 4'b1x0z;
        sample("after reset, gain_load low, gain_code mixed");
        #1000;
        sample("after reset, gain_load low for 1 us");

        // pd driven both ways, then unknown again, with the code held
        gain_code = 4'd7;
        gain_load = 1'b1;
        #10;
        gain_load = 1'b0;
        pd = 1'b1;
        sample("pd high, code 7 held");
        pd = 1'b0;
        sample("pd low, code 7 held");
        pd = pd_level;
        sample($sformatf("pd %b again, code 7 held", pd_level));
        pd = 1'b1;
        rst_n = 1'b0;
        sample("pd high, rst_n low");
        pd = 1'b0;
        sample("pd low, rst_n low");
        rst_n = 1'b1;
        sample("pd low, reset released");
    endtask

    initial begin
        reset_pass(1'bx, 1'bx);
        reset_pass(1'bz, 1'bz);
        reset_pass(1'bx, 1'b0);
        reset_pass(1'bz, 1'b1);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0)
            $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
