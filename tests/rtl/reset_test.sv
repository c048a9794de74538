`timescale 1ns / 1ps

module reset_test;

  logic       rst_n;
  logic       en = 1'b0;
  logic       ref4 = 1'b0;
  logic       fb4 = 1'b0;
  logic       wide = 1'b0;
  logic       pclk = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'd0;
  logic [7:0] pwdata = 8'd0;
  logic [7:0] prdata;
  logic       lock;
  logic       bias_en;
  logic [3:0] band;
  logic       preset;
  logic       dis;
  logic       realign;

  logic       released = 1'b0;
  logic       fb4_running = 1'b0;
  logic       ref4_running = 1'b1;
  int         errors = 0;
  int         checks = 0;
  int unsigned seed = 7;

  liftick_ctrl dut (.*);

  // ref4 at 78.1 MHz; fb4 a little faster and held while realign is high, as the divider does
  always #6.4 if (ref4_running) ref4 = !ref4;
  always #6.3 if (fb4_running && !realign) fb4 = !fb4;
  always #10 pclk = !pclk;

  always @(negedge ref4) wide <= ($urandom(seed) % 8) == 0;

  wire [17:0] outputs = {prdata, lock, bias_en, band, preset, dis, realign};

  always @(outputs or posedge ref4 or posedge fb4 or posedge pclk)
    if (released) begin
      checks++;
      if ($isunknown(outputs)) begin
        errors++;
        if (errors <= 10) $display("unknown output at %0t: %b", $realtime, outputs);
      end
    end

  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // the reset is driven from unknown, so that every flop sees its falling edge
  initial begin
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    released = 1'b1;
    #50 en = 1'b1;
    #300 fb4_running = 1'b1;

    for (int address = 0; address < 16; address++) apb_read(4'(address));
    apb_write(4'd1, 8'h50);
    apb_write(4'd0, 8'h02);
    apb_read(4'd2);

    #3000 en = 1'b0;
    #500 en = 1'b1;
    #16000;
    apb_read(4'd1);
    apb_read(4'd2);
    apb_write(4'd2, 8'h06);
    apb_write(4'd0, 8'h05);
    #2000 en = 1'b0;
    #200 en = 1'b1;
    apb_write(4'd0, 8'h04);
    #20000;
    for (int address = 0; address < 5; address++) apb_read(4'(address));

    // a stuttering reference: a stop, one rising ref4 edge 70 ns later, and a 2 us stop
    @(negedge ref4) ref4_running = 1'b0;
    #70 ref4 = 1'b1;
    #2000 ref4_running = 1'b1;
    #5000;
    for (int address = 0; address < 5; address++) apb_read(4'(address));

    if (checks < 1000) begin
      $display("reset test: only %0d checks", checks);
      errors++;
    end
    if (errors != 0) begin
      $display("reset test failed: %0d unknown outputs", errors);
      $fatal(1);
    end
    $display("reset test passed: %0d checks", checks);
    $finish;
  end

endmodule
