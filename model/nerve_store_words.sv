// nerve_store with bussed ports, for testbenches
`timescale 1ns/1ps

module nerve_store_words (
  input  logic        CLK, CS, WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  real         VREF,
  output logic [15:0] Q,
  input  real         VDD, VSS
);
  nerve_store macro (
    .CLK, .CS, .WE, .A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
    .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
    .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
    .VREF,
    .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]), .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
    .Q8(Q[8]), .Q9(Q[9]), .Q10(Q[10]), .Q11(Q[11]), .Q12(Q[12]), .Q13(Q[13]), .Q14(Q[14]), .Q15(Q[15]),
    .VDD, .VSS);
endmodule
