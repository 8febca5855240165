`timescale 1ns / 1ps

module model_tb;

    real vinp, vinn, voutp, voutn, vcm, vdd, vss;
    logic phi1, phi2, gain, chop, rst_n;
    logic range, ready, sign;

    real period, release_time, stop_time, supply;
    integer gain_level;
    real change_time [0:255];
    real change_inp [0:255];
    real change_inn [0:255];
    integer change_chop [0:255];
    integer changes;

    lugsca_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .range(range), .ready(ready), .sign(sign), .vdd(vdd), .vss(vss)
    );

    // stimulus: period_ns release_ns stop_ns vdd gain, then time_ns vinp vinn chop for each change
    initial begin : read_stimulus
        reg [8*256-1:0] path;
        integer file, count, level;
        real time_ns, inp, inn;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_tb: no +stimulus");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %0s", path);
        count = $fscanf(file, "%f %f %f %f %d\n", period, release_time, stop_time, supply, gain_level);
        if (count != 5) $fatal(1, "model_tb: bad first line in %0s", path);
        changes = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f %d\n", time_ns, inp, inn, level);
            if (count != 4 || (level != 0 && level != 1))
                $fatal(1, "model_tb: unreadable line in %0s", path);
            if (changes > 255) $fatal(1, "model_tb: too many input changes");
            change_time[changes] = time_ns;
            change_inp[changes] = inp;
            change_inn[changes] = inn;
            change_chop[changes] = level;
            changes = changes + 1;
        end
        $fclose(file);
        if (changes == 0) $fatal(1, "model_tb: no inputs in %0s", path);
    end

    // supplies, reset and gain
    initial begin
        #0;
        vdd = supply;
        vss = 0.0;
        vcm = 0.9;
        gain = gain_level[0];
        rst_n = 1'b0;
        #(release_time + 0.5) rst_n = 1'b1;
    end

    // clocks at the 50% points of the benches' 1 ns edges
    initial begin
        phi1 = 1'b0;
        phi2 = 1'b0;
        #0;
        forever begin
            #10.5 phi1 = 1'b1;
            #230 phi1 = 1'b0;
            #10 phi2 = 1'b1;
            #240 phi2 = 1'b0;
            #(period - 490.5);
        end
    end

    // inputs and chop
    initial begin : inputs
        integer index;
        #0;
        vinp = change_inp[0];
        vinn = change_inn[0];
        chop = change_chop[0][0];
        for (index = 1; index < changes; index = index + 1) begin
            #(change_time[index] - $realtime);
            vinp = change_inp[index];
            vinn = change_inn[index];
            chop = change_chop[index][0];
        end
    end

    // waveform, in the columns of the stage benches' wrdata tables, one row a nanosecond
    initial begin : record
        reg [8*256-1:0] path;
        integer file;
        if (!$value$plusargs("waveform=%s", path)) $fatal(1, "model_tb: no +waveform");
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot open %0s", path);
        $fdisplay(file, "time vdd phi1 phi2 gain range ready sign vinp vinn voutp voutn");
        #0.25;
        while ($realtime < stop_time) begin
            $fdisplay(file, "%.6e %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.9f %.9f %.9f %.9f",
                      $realtime * 1e-9, vdd, phi1 * vdd, phi2 * vdd, gain * vdd, range * vdd,
                      ready * vdd, sign * vdd, vinp, vinn, voutp, voutn);
            #1;
        end
        $fclose(file);
        $finish;
    end

endmodule
