// Trim decoder testbench

`timescale 1ns/1ps

module trim_decoder_tb;

    logic [7:0] trim;
    logic       pd;
    logic       sign;
    logic [6:0] mag;
    logic [7:0] outputs;

    integer failures = 0;
    integer unknown_outputs = 0;
    integer code;
    integer bit_index;
    logic [7:0] pattern;

    trim_decoder dut (.trim(trim), .pd(pd), .sign(sign), .mag(mag));

    // Icarus 13 reports $isunknown of a concatenation as unknown, so test a plain vector
    assign outputs = {sign, mag};

    // Compare one code against sign and magnitude arithmetic
    task automatic check_code(input integer value, input logic power_down);
        integer expected_sign;
        integer expected_mag;

        trim = value[7:0];
        pd   = power_down;
        #10;

        expected_sign = (value < 0 && !power_down) ? 1 : 0;
        expected_mag  = value < 0 ? -value : value;
        if (expected_mag > 127)
            expected_mag = 127;
        if (power_down)
            expected_mag = 0;

        if ($isunknown(outputs) || sign !== expected_sign[0] || mag !== expected_mag[6:0]) begin
            failures = failures + 1;
            if (failures <= 10)
                $display("mismatch: code %0d pd %0b gives sign %b mag %0d, expected sign %0d mag %0d",
                         value, power_down, sign, mag, expected_sign, expected_mag);
        end
    endtask

    // Hold pd high and expect known zero outputs
    task automatic check_unknown(input logic [7:0] value);
        trim = value;
        pd   = 1'b1;
        #10;

        if ($isunknown(outputs) || outputs !== 8'd0) begin
            unknown_outputs = unknown_outputs + 1;
            $display("power-down with trim %b gives sign %b mag %b", value, sign, mag);
        end
    endtask

    initial begin
        // Sweep every code in both power states
        $display("sweeping 256 codes with pd low and high");
        for (code = -128; code < 128; code = code + 1) begin
            check_code(code, 1'b0);
            check_code(code, 1'b1);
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
