`timescale 1ns/1ps

module logic_reset_tb;

    localparam integer periods = 12;
    localparam real time_limit = 20000.0;

    real vinp, vinn, voutp, voutn, vcm, vdd, vss;
    logic phi1, phi2, gain, chop, rst_n;
    logic range, ready, sign;
    logic x8, control_ready, preset, swap, control_sign;

    lugsca_model dut (
        .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn), .vcm(vcm),
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .range(range), .ready(ready), .sign(sign), .vdd(vdd), .vss(vss)
    );

    // a second copy of the control, whose preset and swap the model does not bring out
    gain_ctrl control (
        .phi1(phi1), .phi2(phi2), .gain(gain), .chop(chop), .rst_n(rst_n),
        .x8(x8), .ready(control_ready), .preset(preset), .swap(swap), .sign(control_sign)
    );

    integer checks;
    integer unknowns;
    integer edges_checked;

    task automatic check_logic(input logic value, input string name);
        checks = checks + 1;
        if ($isunknown(value)) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0.3f ns: %s is %b", $realtime, name, value);
        end
    endtask

    task automatic check_voltage(input real value, input string name);
        checks = checks + 1;
        if (value != value) begin
            unknowns = unknowns + 1;
            $display("UNKNOWN at %0.3f ns: %s is NaN", $realtime, name);
        end
    endtask

    task automatic check_all(input bit with_outputs);
        check_logic(x8, "gain_ctrl x8");
        check_logic(control_ready, "gain_ctrl ready");
        check_logic(preset, "gain_ctrl preset");
        check_logic(swap, "gain_ctrl swap");
        check_logic(control_sign, "gain_ctrl sign");
        check_logic(range, "model range");
        check_logic(ready, "model ready");
        check_logic(sign, "model sign");
        if (with_outputs) begin
            check_voltage(voutp, "model voutp");
            check_voltage(voutn, "model voutn");
        end
    endtask

    task automatic drive_input(input real value);
        vinp = vcm + value / 2.0;
        vinn = vcm - value / 2.0;
    endtask

    // every input starts unknown, the analog ones as NaN
    initial begin
        checks = 0;
        unknowns = 0;
        edges_checked = 0;
        vdd = 0.0 / 0.0;
        vss = vdd;
        vcm = vdd;
        vinp = vdd;
        vinn = vdd;
        phi1 = 1'bx;
        phi2 = 1'bx;
        gain = 1'bx;
        chop = 1'bx;
        rst_n = 1'bx;

        // the logic is known at once through its asynchronous reset
        #20 rst_n = 1'b0;
        #5 check_all(1'b0);

        #35 vdd = 1.8;
        vss = 0.0;
        vcm = 0.9;
        #40 drive_input(0.05);

        // clocks from 200 ns, so the first phi1 edge is at 510 ns
        #100;
        phi1 = 1'b0;
        phi2 = 1'b0;
        #1100 gain = 1'b1;
        chop = 1'b1;

        // release mid phase 2 of the fifth period, the pins moving later
        #1070 rst_n = 1'b1;
        #2000 gain = 1'b0;
        #500 chop = 1'b0;
        #700 drive_input(-0.02);
    end

    initial begin
        wait (phi1 === 1'b0);
        #310;
        forever begin
            phi1 = 1'b1;
            #230 phi1 = 1'b0;
            #10 phi2 = 1'b1;
            #240 phi2 = 1'b0;
            #20;
        end
    end

    // unit-delay cells switch 1 ns after the edge
    always @(posedge phi1) begin
        #5 check_all(1'b1);
        edges_checked = edges_checked + 1;
        if (edges_checked == periods) begin
            $display("reset_checks = %0d", checks);
            $display("reset_unknowns = %0d", unknowns);
            $finish;
        end
    end

    initial begin
        #(time_limit);
        $fatal(1, "logic_reset_tb: %0d of %0d phi1 edges by %0.0f ns", edges_checked, periods, time_limit);
    end

endmodule
