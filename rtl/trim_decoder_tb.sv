// Trim decoder testbench

`timescale 1ns/1ps

module trim_decoder_tb;

    logic [7:0] trim;
    logic       pd;
    logic [7:0] code;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer trim_value;
    integer bit_index;
    logic [7:0] pattern;

    trim_decoder dut (.trim(trim), .pd(pd), .code(code));

    // Compare one trim value against offset-binary arithmetic
    // Icarus 13 reports $isunknown of a concatenation as unknown, so only the declared vector is tested.
    task automatic check_code(input integer value, input logic power_down);
        integer expected;

        trim = value[7:0];
        pd   = power_down;
        #10;

        expected = value < -127 ? 1 : value + 128;
        if (power_down)
            expected = 0;

        if ($isunknown(code) || code !== expected[7:0]) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("mismatch: trim %0d pd %0b gives code %0d, expected %0d",
                         value, power_down, code, expected);
        end
    endtask

    // Hold pd high and expect known zero outputs
    task automatic check_unknown(input logic [7:0] value);
        trim = value;
        pd   = 1'b1;
        #10;

        if ($isunknown(code) || code !== 8'd0) begin
            unknown_outputs = unknown_outputs + 1;
            $display("power-down with trim %b gives code %b", value, code);
        end
    endtask

    initial begin
        // Sweep every code in both power states
        $display("sweeping 256 codes with pd low and high");
        for (trim_value = -128; trim_value < 128; trim_value = trim_value + 1) begin
            check_code(trim_value, 1'b0);
            check_code(trim_value, 1'b1);
        end
        $display("code sweep done with %0d mismatches", failures);

        // Drive unknown trim pins under power-down
        $display("checking power-down with unknown and floating trim pins");
        check_unknown(8'bxxxxxxxx);
        check_unknown(8'bzzzzzzzz);
        check_unknown(8'b1xxxxxxx);
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
            pattern = 8'b10000000;
            pattern[bit_index] = 1'bx;
            check_unknown(pattern);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
