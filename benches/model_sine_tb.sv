`timescale 1ns / 1ps

module model_sine_tb;

    real vinp, vinn, voutp, voutn, vcm, vdd, vss;
    logic phi1, phi2, gain, rst_n;
    logic range, ready;

    localparam real PERIOD_NS = 500.0;
    localparam real PI = 3.14159265358979323846;

    integer samples, cycles;
    real amplitude;

    lugsca_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(1'b0), .rst_n(rst_n),
        .range(range), .ready(ready), .sign(), .vdd(vdd), .vss(vss)
    );

    initial begin
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "model_sine_tb: no +samples");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_sine_tb: no +cycles");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_sine_tb: no +amplitude");
        vdd = 1.8;
        if ($value$plusargs("vdd=%f", vdd)) ;
        vss = 0.0;
        vcm = 0.9;
        gain = 1'b1;
        rst_n = 1'b0;
        phi1 = 1'b0;
        phi2 = 1'b0;
        vinp = 0.7;
        vinn = 0.7;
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

    // input held through each phase 1, sampled at its end
    always @(posedge phi1) begin : input_value
        real phase;
        phase = 2.0 * PI * cycles * ($realtime / PERIOD_NS) / samples;
        vinp = 0.7 + amplitude / 2.0 * $sin(phase);
        vinn = 0.7 - amplitude / 2.0 * $sin(phase);
    end

    // settled output of each ready x8 conversion, read as phi2 falls
    initial begin : record
        reg [8*256-1:0] path;
        integer file, count;
        if (!$value$plusargs("output=%s", path)) $fatal(1, "model_sine_tb: no +output");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_sine_tb: cannot open %0s", path);
        count = 0;
        while (count < samples) begin
            @(negedge phi2);
            if (ready && range) begin
                $fdisplay(file, "%.12f", dut.output_d);
                count = count + 1;
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
