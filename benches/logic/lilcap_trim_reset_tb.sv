`timescale 1ns / 1ps

module lilcap_trim_reset_tb;

  localparam time SAMPLE = 20000;
  localparam time PH1_HIGH = 4600;
  localparam int RUN_EDGES = 12;

  logic       clk;
  logic       rst_n;
  logic       trim;
  logic       comp;
  logic [8:0] code_in;
  wire  [8:0] code;
  wire  [8:0] code_out;
  wire        done;

  lilcap_trim dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .trim    (trim),
      .comp    (comp),
      .code_in (code_in),
      .code    (code),
      .code_out(code_out),
      .done    (done)
  );

  int unknown = 0;

  function automatic logic level(int n);
    case (n)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic look(string when);
    logic [18:0] outputs = {code, code_out, done};
    int          bits = 0;
    for (int b = 0; b < 19; b++) if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) bits++;
    if (bits > 0) begin
      unknown += bits;
      $display("unknown after reset, %s: code %b, code_out %b, done %b", when, code, code_out, done);
    end
  endtask

  task automatic pulse();
    clk = 1'b1;
    #PH1_HIGH clk = 1'b0;
    #(SAMPLE - PH1_HIGH);
  endtask

  // state made unknown by clocking unknown inputs, or by an unknown clock
  task automatic spoil(logic value, logic reset_level, bit clock_unknown);
    rst_n   = reset_level;
    trim    = value;
    comp    = value;
    code_in = {9{value}};
    if (clock_unknown) begin
      clk = 1'bx;
      #SAMPLE clk = 1'b0;
      #SAMPLE clk = 1'bx;
      #SAMPLE clk = 1'b0;
    end else begin
      repeat (3) pulse();
    end
  endtask

  task automatic run(int earlier, int reset_level, bit clock_unknown, int during, int later);
    string name = $sformatf("inputs %b, rst_n %b, clk %s before reset, trim %b, comp %b, code_in %b in reset",
                            level(earlier), level(reset_level), clock_unknown ? "x" : "running",
                            level(during % 3), level(during / 3 % 3), {9{level(during / 9)}});
    spoil(level(earlier), level(reset_level), clock_unknown);

    #1000 rst_n = 1'b0;
    #10 look({name, ", reset asserted"});
    trim    = level(during % 3);
    comp    = level(during / 3 % 3);
    code_in = {9{level(during / 9)}};
    #10 look({name, ", inputs moved in reset"});
    pulse();
    look({name, ", PH1 in reset"});
    pulse();

    trim    = later % 2;
    comp    = later / 2 % 2;
    code_in = 9'(later * 83);
    #7000 rst_n = 1'b1;
    #10 look({name, ", released"});
    for (int n = 1; n <= RUN_EDGES; n++) begin
      #(SAMPLE - 7010 - 400) comp = ~comp;
      #400 clk = 1'b1;
      #1000 look($sformatf("%s, PH1 rise %0d after release", name, n));
      #(PH1_HIGH - 1000) clk = 1'b0;
      #(7010 - PH1_HIGH);
    end
  endtask

  initial begin
    clk     = 1'b0;
    rst_n   = 1'b1;
    trim    = 1'b0;
    comp    = 1'b0;
    code_in = 9'd0;
    for (int earlier = 0; earlier < 4; earlier++)
      for (int reset_level = 1; reset_level < 4; reset_level++)
        for (int clock_unknown = 0; clock_unknown < 2; clock_unknown++)
          for (int during = 0; during < 27; during++)
            run(earlier, reset_level, clock_unknown, during, (earlier + during) % 4);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
