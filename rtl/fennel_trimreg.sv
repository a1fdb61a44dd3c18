// ----------------------------------------------------------------------------
// fennel_trimreg.sv  Trim code register of the reference
// ----------------------------------------------------------------------------

// The timescale is needed when the register runs inside ngspice (d_cosim).
`timescale 1ns / 1ps

module fennel_trimreg (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LD,
    input  logic [4:0] TRIM,
    output logic [4:0] CODE
);

    // Mid code, the same code that the level shifters rest at without VDDD
    localparam logic [4:0] RESET_CODE = 5'd16;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE <= RESET_CODE;
        end else if (LD) begin
            CODE <= TRIM;
        end
    end

endmodule
