// Trim code decoder

`timescale 1ns/1ps

module trim_decoder (
    input  logic [7:0] trim,
    input  logic       pd,
    output logic [7:0] code
);

    logic [7:0] offset;

    // Convert to offset binary, saturating -128 to -127
    assign offset = (trim == 8'h80) ? 8'h01 : {~trim[7], trim[6:0]};

    // Gate after saturation so that pd clears unknown trim pins
    assign code = offset & {8{~pd}};

endmodule
