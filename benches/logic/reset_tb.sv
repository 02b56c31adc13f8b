`timescale 1ps / 1ps

module reset_tb;

  localparam int HALF = 1000;

  logic        clk;
  logic        rst_n;
  logic        sign;
  logic        win;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic        en_line, en_pfd, pfd_clr, pump_en, pre_lo, pre_mid, pre_hi, bias_en, lock;

  int unsigned seed;
  int          unknown_in_reset;
  int          unknown_after;
  bit          seen [2][18];

  mdll_ctrl dut (.*);

  // every output port once, and the read port once for each address
  task automatic sweep(input int phase, inout int total);
    string       names [10];
    logic [4:0]  values [10];
    names  = '{"band", "en_line", "en_pfd", "pfd_clr", "pump_en", "pre_lo", "pre_mid", "pre_hi", "bias_en", "lock"};
    values = '{band, {4'd0, en_line}, {4'd0, en_pfd}, {4'd0, pfd_clr}, {4'd0, pump_en}, {4'd0, pre_lo},
               {4'd0, pre_mid}, {4'd0, pre_hi}, {4'd0, bias_en}, {4'd0, lock}};
    for (int item = 0; item < 10; item++) begin
      if ($isunknown(values[item])) begin
        $display("unknown phase %0d %s %b", phase, names[item], values[item]);
        if (!seen[phase][item]) total++;
        seen[phase][item] = 1'b1;
      end
    end
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      if ($isunknown(reg_rdata)) begin
        $display("unknown phase %0d reg_rdata[%0d] %b", phase, address, reg_rdata);
        if (!seen[phase][10 + address]) total++;
        seen[phase][10 + address] = 1'b1;
      end
    end
  endtask

  task automatic random_inputs();
    sign      = 1'($urandom(seed));
    win       = 1'($urandom(seed));
    reg_we    = 1'b0;
    reg_addr  = 3'($urandom(seed));
    reg_wdata = 16'($urandom(seed));
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    void'($urandom(seed));
    unknown_in_reset = 0;
    unknown_after    = 0;

    // no clock edge until the state dump, so a flop without reset keeps its x
    clk       = 1'b0;
    rst_n     = 1'b1;
    sign      = 1'bx;
    win       = 1'bx;
    reg_we    = 1'bx;
    reg_addr  = 3'bx;
    reg_wdata = 16'hxxxx;
    $dumpfile("reset.vcd");
    $dumpvars(0, dut);
    #10 rst_n = 1'b0;
    #100 random_inputs();
    #100;
    $dumpall;
    $dumpoff;
    $display("state_dump_ps = %0t", $time);
    sweep(0, unknown_in_reset);

    // clocked reset with changing inputs, then release
    repeat (8) begin
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
      random_inputs();
    end
    rst_n = 1'b1;
    repeat (4) begin
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
      random_inputs();
    end
    sweep(1, unknown_after);

    // enabled, with random detector outputs
    reg_we    = 1'b1;
    reg_addr  = 3'd0;
    reg_wdata = 16'h0005;
    #HALF clk = 1'b1;
    #HALF clk = 1'b0;
    reg_we = 1'b0;
    for (int cycle = 0; cycle < 2000; cycle++) begin
      sign = 1'($urandom(seed));
      win  = 1'($urandom(seed));
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
      if (cycle % 50 == 0)
        sweep(1, unknown_after);
    end

    $display("reset_outputs_unknown = %0d", unknown_in_reset + unknown_after);
    $finish;
  end

endmodule
