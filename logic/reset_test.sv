// Reset test of kelso_ctrl

`timescale 1ns / 1ps

module reset_test;

    logic       ref_clock = 1'b0;
    logic       reset;
    logic       fb = 1'b0;
    logic       phase_ok = 1'b0;
    logic       psel = 1'b0;
    logic       penable = 1'b0;
    logic       pwrite = 1'b0;
    logic [2:0] paddr = 3'd0;
    logic [7:0] pwdata = 8'h00;

    logic [7:0] prdata;
    logic       pready, pslverr;
    logic       bias_enable, classb_enable, classc_enable, pump_enable, hold, vvar_bypass, lock;
    logic [4:0] bank;
    logic [3:0] ratio;

    kelso_ctrl dut (.*);

    integer unknown = 0;

    task automatic check(input string name, input logic [7:0] value, input integer width);
        integer found;
        found = 0;
        for (integer i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) found++;
        if (found != 0) $display("  %s: %0d unknown of %0d bits", name, found, width);
        unknown += found;
    endtask

    task automatic check_outputs(input string when);
        integer counted;
        counted = unknown;
        check("prdata", prdata, 8);
        check("pready", {7'd0, pready}, 1);
        check("pslverr", {7'd0, pslverr}, 1);
        check("bias_enable", {7'd0, bias_enable}, 1);
        check("classb_enable", {7'd0, classb_enable}, 1);
        check("classc_enable", {7'd0, classc_enable}, 1);
        check("pump_enable", {7'd0, pump_enable}, 1);
        check("hold", {7'd0, hold}, 1);
        check("vvar_bypass", {7'd0, vvar_bypass}, 1);
        check("bank", {3'd0, bank}, 5);
        check("ratio", {4'd0, ratio}, 4);
        check("lock", {7'd0, lock}, 1);
        $display("reset test, %s: %0d unknown output bits", when, unknown - counted);
    endtask

    always #6.25 ref_clock = !ref_clock;

    initial begin
        // Assert reset from an unknown level, as at power-up
        #1 reset = 1'b1;

        // Check while reset is held, before any REF edge
        #1;
        check_outputs("reset held before the first REF edge");

        // Check after release and a few REF cycles
        #50 reset = 1'b0;
        repeat (4) @(posedge ref_clock);
        #1;
        check_outputs("four REF cycles after release");

        $display("unknown output bits: %0d", unknown);
        $finish;
    end

endmodule
