module lilcap_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim,
    input  logic       comp,
    input  logic [8:0] code_in,
    output logic [8:0] code,
    output logic [8:0] code_out,
    output logic       done
);

  logic       armed;
  logic       active;
  logic       first;
  logic       sign;
  logic [7:0] magnitude;
  logic [7:0] trial;
  logic [7:0] kept;
  logic       trim_held;
  logic [8:0] code_in_held;

  // a bit stays while comp keeps its value from the code-0 sample
  assign kept = (comp == first) ? magnitude : (magnitude & ~trial);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      armed     <= 1'b1;
      active    <= 1'b0;
      first     <= 1'b0;
      sign      <= 1'b0;
      magnitude <= 8'd0;
      trial     <= 8'd0;
      code_out  <= 9'd0;
      done      <= 1'b0;
    end else if (!trim) begin
      armed  <= 1'b1;
      active <= 1'b0;
      done   <= 1'b0;
    end else if (armed) begin
      armed     <= 1'b0;
      active    <= 1'b1;
      sign      <= 1'b0;
      magnitude <= 8'd0;
      trial     <= 8'd0;
    end else if (active) begin
      if (trial == 8'd0) begin
        // sign from the code-0 sample; comp high selects the inp array
        first     <= comp;
        sign      <= !comp;
        magnitude <= 8'h80;
        trial     <= 8'h80;
      end else begin
        magnitude <= kept | (trial >> 1);
        trial     <= trial >> 1;
        if (trial == 8'd1) begin
          code_out <= {sign, kept};
          done     <= 1'b1;
          active   <= 1'b0;
        end
      end
    end
  end

  // the code moves only at a PH1 rise, inside the reset phase, whenever TRIM or CODE_IN moves
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_held    <= 1'b0;
      code_in_held <= 9'd0;
    end else begin
      trim_held    <= trim;
      code_in_held <= code_in;
    end
  end

  assign code = trim_held ? {sign, magnitude} : code_in_held;

endmodule
