`timescale 1ns / 1ps

module mazbal_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       LOAD,
    input  logic [3:0] KCODE,
    input  logic [7:0] RCODE,
    input  logic [6:0] CCODE,
    output logic [3:0] C1CODE,
    output logic [3:0] C2CODE,
    output logic [7:0] RCODE_Q,
    output logic [6:0] CCODE_Q
);

    // k = 1 and mid-scale balance codes
    localparam logic [3:0] N2_RESET = 4'd8;
    localparam logic [3:0] N1_RESET = 4'd8;
    localparam logic [7:0] R_RESET = 8'h80;
    localparam logic [6:0] C_RESET = 7'h40;

    logic [3:0] n1;
    logic [3:0] n2;

    // k decoder
    // KCODE 0 is read as 1, because n2 = 0 would leave n1 = 16, which the 4-bit C1 bank stores as 0
    always_comb begin
        n2 = (KCODE == 4'd0) ? 4'd1 : KCODE;
        n1 = 4'd0 - n2;  // 16 - n2 in four bits
    end

    // code register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            C1CODE <= N1_RESET;
            C2CODE <= N2_RESET;
            RCODE_Q <= R_RESET;
            CCODE_Q <= C_RESET;
        end else if (LOAD) begin
            C1CODE <= n1;
            C2CODE <= n2;
            RCODE_Q <= RCODE;
            CCODE_Q <= CCODE;
        end
    end

endmodule
