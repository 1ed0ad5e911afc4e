// ==============================================================================
// alembic_ctrl_model.sv    Behavioural reference for the control register
// ==============================================================================

`timescale 1ns / 1ps

module alembic_ctrl_model (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] code1,
    output logic [4:0] code2,
    output logic       test,
    output logic [2:0] tsel
);

    int          edges;
    logic [13:0] word;
    logic [13:0] bank;

    always @(negedge rst_n) begin
        edges = 0;
        word  = '0;
        bank  = {3'd0, 1'b0, 5'd13, 5'd13};
    end

    always @(posedge sclk) begin
        if (rst_n) begin
            word  = {word[12:0], sdi};
            edges = edges + 1;
        end
    end

    always @(posedge le) begin
        if (rst_n) begin
            if (edges == 14)
                bank = word;
            edges = 0;
        end
    end

    assign sdo                       = word[13];
    assign {tsel, test, code2, code1} = bank;

endmodule
