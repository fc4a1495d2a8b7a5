`timescale 1ns / 1ps

module lilcap_trim_tb;

  localparam time SAMPLE = 20000;
  localparam time PH1_HIGH = 4600;
  localparam time DECIDE = 19600;
  localparam time SETTLE = 1000;
  localparam int SEARCH_EDGES = 10;
  localparam int HOLD_EDGES = 3;
  localparam int MAX_CASES = 4096;

  localparam int OFFSETS = 10;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       trim = 1'b0;
  logic       comp = 1'b0;
  logic [8:0] code_in = 9'd0;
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

  int           cases;
  int           rest_table     [MAX_CASES];
  logic [  8:0] expected_table [MAX_CASES];
  logic [511:0] decisions_table[MAX_CASES];

  int           rest;
  logic [  8:0] expected;
  logic [511:0] decisions = '0;
  logic [  8:0] held;
  int           checks = 0;
  int           failures = 0;

  // ph1
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #PH1_HIGH clk = 1'b0;
      #(SAMPLE - PH1_HIGH);
    end
  end

  // the comparator decides in the gap after phase 4, on the code applied during that sample
  always @(posedge clk) begin
    #DECIDE comp = decisions[code];
  end

  // offsets after a PH1 rise, none on a clock edge
  function automatic time offset_at(int n);
    case (n % OFFSETS)
      0: return 300;
      1: return 2500;
      2: return 4600;
      3: return 7100;
      4: return 9900;
      5: return 12345;
      6: return 15000;
      7: return 19599;
      8: return 19601;
      default: return 19950;
    endcase
  endfunction

  function automatic string femtofarads(int centi);
    int magnitude = centi < 0 ? -centi : centi;
    return $sformatf("%s%0d.%02d", centi < 0 ? "-" : "+", magnitude / 100, magnitude % 100);
  endfunction

  task automatic check(string scenario, string what, logic [8:0] want, logic [8:0] seen);
    checks++;
    if (seen !== want) begin
      failures++;
      $display("FAIL rest %s fF, %s, %s: expected %03h, actual %03h", femtofarads(rest), scenario, what, want, seen);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #SETTLE;
  endtask

  task automatic after_edge(time offset);
    @(posedge clk);
    #offset;
  endtask

  task automatic read_table();
    string path;
    int    file;
    int    found;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "no +table=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    if ($fscanf(file, "cases %d\n", cases) != 1) $fatal(1, "%s: no cases line", path);
    if (cases < 1 || cases > MAX_CASES) $fatal(1, "%s: %0d cases", path, cases);
    for (int i = 0; i < cases; i++) begin
      found = $fscanf(file, "%d %h %h\n", rest_table[i], expected_table[i], decisions_table[i]);
      if (found != 3) $fatal(1, "%s: case %0d unreadable", path, i + 1);
    end
    if ($fgetc(file) != -1) $fatal(1, "%s: more lines than %0d cases", path, cases);
    $fclose(file);
  endtask

  // trim low across two PH1 rises, then raised inside a sample
  task automatic start(time offset);
    trim = 1'b0;
    next_edge();
    next_edge();
    after_edge(offset);
    trim = 1'b1;
  endtask

  task automatic search(string scenario);
    for (int n = 1; n <= SEARCH_EDGES; n++) begin
      next_edge();
      check(scenario, $sformatf("done at PH1 rise %0d", n), n == SEARCH_EDGES, done);
    end
    check(scenario, "code_out", expected, code_out);
    check(scenario, "code applied", expected, code);
  endtask

  // code_in moves while trim is high and must not reach the code
  task automatic hold(string scenario);
    for (int n = 1; n <= HOLD_EDGES; n++) begin
      after_edge(offset_at(n));
      code_in = ~code_in;
      #SAMPLE;
      check(scenario, "code_out held", expected, code_out);
      check(scenario, "done held", 9'd1, done);
      check(scenario, "code held", expected, code);
    end
  endtask

  // trim low, code_in applied at the next PH1 rise and nowhere between
  task automatic follow(string scenario, time offset, logic [8:0] pattern);
    logic [8:0] previous;
    after_edge(offset);
    previous = code;
    trim    = 1'b0;
    code_in = expected;
    #(SAMPLE - offset - 1);
    check(scenario, "code before the PH1 rise after trim falls", previous, code);
    check(scenario, "done before the PH1 rise after trim falls", 9'd1, done);
    next_edge();
    check(scenario, "code from code_in", expected, code);
    check(scenario, "done cleared", 9'd0, done);
    check(scenario, "code_out held with trim low", expected, code_out);
    after_edge(offset);
    code_in = pattern;
    #(SAMPLE - offset - 1);
    check(scenario, "code before the PH1 rise after code_in moves", expected, code);
    next_edge();
    check(scenario, "code from code_in", pattern, code);
    check(scenario, "code_out held with trim low", expected, code_out);
  endtask

  task automatic plain(int i);
    start(offset_at(i));
    search("search");
    hold("search");
    follow("search", offset_at(i+3), 9'(i * 37));
  endtask

  // reset after rise k of a search, released inside the same sample or after the next rise
  task automatic reset(int i);
    int  k = 1 + i % SEARCH_EDGES;
    time offset = offset_at(i%7);
    start(offset_at(i+5));
    repeat (k - 1) next_edge();
    after_edge(offset);
    rst_n = 1'b0;
    #100;
    check("reset", $sformatf("done in reset after rise %0d", k), 9'd0, done);
    check("reset", $sformatf("code_out in reset after rise %0d", k), 9'd0, code_out);
    check("reset", $sformatf("code in reset after rise %0d", k), 9'd0, code);
    if (i % 2) begin
      #2000 rst_n = 1'b1;
    end else begin
      next_edge();
      check("reset", "done in reset across a rise", 9'd0, done);
      check("reset", "code in reset across a rise", 9'd0, code);
      #5000 rst_n = 1'b1;
    end
    search("search after reset");
    hold("search after reset");
    follow("search after reset", offset_at(i+1), 9'(i * 91));
  endtask

  // trim falls across the PH1 rise after rise k, then a whole search
  task automatic drop(int i);
    int k = 1 + i % (SEARCH_EDGES - 1);
    start(offset_at(i+7));
    repeat (k) next_edge();
    held = code_out;
    code_in = 9'(i * 53);
    after_edge(offset_at(i+2));
    trim = 1'b0;
    next_edge();
    check("drop", $sformatf("done with trim dropped after rise %0d", k), 9'd0, done);
    check("drop", $sformatf("code from code_in with trim dropped after rise %0d", k), code_in, code);
    check("drop", $sformatf("code_out with trim dropped after rise %0d", k), held, code_out);
    after_edge(offset_at(i+4));
    trim = 1'b1;
    search("search after a drop");
    hold("search after a drop");
    follow("search after a drop", offset_at(i+6), 9'(i * 29));
  endtask

  // trim low for 3 us between two rises is not seen
  task automatic glitch(int i);
    int k = 1 + i % (SEARCH_EDGES - 1);
    start(offset_at(i+1));
    for (int n = 1; n <= SEARCH_EDGES; n++) begin
      next_edge();
      check("glitch", $sformatf("done at PH1 rise %0d", n), n == SEARCH_EDGES, done);
      if (n == k) begin
        #(offset_at(i%5)) trim = 1'b0;
        #3000 trim = 1'b1;
      end
    end
    check("glitch", "code_out", expected, code_out);
    check("glitch", "code applied", expected, code);
    follow("glitch", offset_at(i+8), 9'(i * 71));
  endtask

  initial begin
    read_table();
    rst_n = 1'b0;
    #500 rst_n = 1'b1;
    for (int i = 0; i < cases; i++) begin
      rest      = rest_table[i];
      expected  = expected_table[i];
      decisions = decisions_table[i];
      plain(i);
      reset(i);
      drop(i);
      glitch(i);
    end
    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
