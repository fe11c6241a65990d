// Driver delay testbench

`timescale 1ns / 1ps

module driver_tb;
  reg A = 1'b0;
  reg EN = 1'b0;
  wire PAD;
  realtime start;

  `CELL dut (.A(A), .EN(EN), .PAD(PAD));

  initial begin
    // enable with A low
    #10 EN = 1'b1;
    start = $realtime;
    wait (PAD === 1'b0);
    $display("z0 = %0.3f", $realtime - start);

    // one A edge each way with EN high
    #10 A = 1'b1;
    start = $realtime;
    wait (PAD === 1'b1);
    $display("01 = %0.3f", $realtime - start);
    #10 A = 1'b0;
    start = $realtime;
    wait (PAD === 1'b0);
    $display("10 = %0.3f", $realtime - start);

    // release from low
    #10 EN = 1'b0;
    start = $realtime;
    wait (PAD === 1'bz);
    $display("0z = %0.3f", $realtime - start);

    // enable and release with A high
    #10 A = 1'b1;
    #10 EN = 1'b1;
    start = $realtime;
    wait (PAD === 1'b1);
    $display("z1 = %0.3f", $realtime - start);
    #10 EN = 1'b0;
    start = $realtime;
    wait (PAD === 1'bz);
    $display("1z = %0.3f", $realtime - start);
    #10 $finish;
  end
endmodule
