// =============================================================================
// orplex_ctrl_reset_tb.sv  outputs of orplex_ctrl known after reset
// =============================================================================
`timescale 1ps / 1ps

module orplex_ctrl_reset_tb;

  logic       clk_ref = 1'b0;
  logic       rst_n   = 1'b1;
  logic       fb      = 1'b0;
  logic [3:0] addr    = 4'd0;
  logic [7:0] wdata   = 8'd0;
  logic       we      = 1'b0;
  logic [7:0] rdata;
  logic       en;
  logic       hold;
  logic [2:0] band;
  logic [2:0] icp;
  logic [2:0] p;
  logic       lock;

  orplex_ctrl dut (.*);

  int unknown;
  int checks;

  task automatic check(input string moment);
    string names;
    int count;
    names = "";
    count = 0;
    if ($isunknown(rdata)) begin count++; names = {names, " rdata"}; end
    if ($isunknown(en))    begin count++; names = {names, " en"};    end
    if ($isunknown(hold))  begin count++; names = {names, " hold"};  end
    if ($isunknown(band))  begin count++; names = {names, " band"};  end
    if ($isunknown(icp))   begin count++; names = {names, " icp"};   end
    if ($isunknown(p))     begin count++; names = {names, " p"};     end
    if ($isunknown(lock))  begin count++; names = {names, " lock"};  end
    if (count > 0) $display("unknown %s:%s", moment, names);
    if (count > unknown) unknown = count;
    checks++;
  endtask

  always #10000 clk_ref = ~clk_ref;

  initial begin
    unknown = 0;
    checks  = 0;

    // asserted with no clock edge yet
    #3000 rst_n = 1'b0;
    #1000 check("at reset");

    // held through clock edges, then released
    repeat (4) @(posedge clk_ref);
    #1000 check("in reset");
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    #1000 check("after release");

    $display("checks = %0d", checks);
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
