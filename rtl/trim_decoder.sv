// Trim code decoder

`timescale 1ns/1ps

module trim_decoder (
    input  logic [7:0] trim,
    input  logic       pd,
    output logic       sign,
    output logic [6:0] mag
);

    logic [7:0] negated;
    logic [6:0] saturated;

    // Take the magnitude, saturating -128 to 127
    assign negated   = ~trim + 8'd1;
    assign saturated = trim[7] ? (negated[7] ? 7'h7f : negated[6:0]) : trim[6:0];

    // Gate after saturation so that pd clears unknown trim pins
    assign sign = trim[7] & ~pd;
    assign mag  = saturated & {7{~pd}};

endmodule
