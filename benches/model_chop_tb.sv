`timescale 1ns / 1ps

module model_chop_tb;

    real vinp, vinn, voutp, voutn, vcm, vdd, vss;
    logic phi1, phi2, gain, chop, rst_n;
    logic range, ready, sign;

    localparam real PERIOD_NS = 500.0;

    integer samples, chop_level;
    real output_v;

    lugsca_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .range(range), .ready(ready), .sign(sign), .vdd(vdd), .vss(vss)
    );

    // constant tap of output_v / 8, with chop set before reset is released
    initial begin
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_chop_tb: no +samples");
        if (!$value$plusargs("chop=%d", chop_level)) $fatal(1, "model_chop_tb: no +chop");
        if (!$value$plusargs("output_v=%f", output_v)) $fatal(1, "model_chop_tb: no +output_v");
        vdd = 1.8;
        vss = 0.0;
        vcm = 0.9;
        gain = 1'b1;
        chop = chop_level[0];
        rst_n = 1'b0;
        phi1 = 1'b0;
        phi2 = 1'b0;
        vinp = 0.7 + output_v / 16.0;
        vinn = 0.7 - output_v / 16.0;
        #100 rst_n = 1'b1;
    end

    // clocks
    initial begin
        #0;
        forever begin
            #10.5 phi1 = 1'b1;
            #230 phi1 = 1'b0;
            #10 phi2 = 1'b1;
            #240 phi2 = 1'b0;
            #(PERIOD_NS - 490.5);
        end
    end

    // differential output and sign of each ready x8 conversion, read as phi2 falls
    initial begin : record
        reg [8*256-1:0] path;
        integer file, count;
        if (!$value$plusargs("output=%s", path)) $fatal(1, "model_chop_tb: no +output");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_chop_tb: cannot open %0s", path);
        $fdisplay(file, "vout sign");
        count = 0;
        while (count < samples) begin
            @(negedge phi2);
            if (ready && range) begin
                $fdisplay(file, "%.12f %0d", voutp - voutn, sign);
                count = count + 1;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
