// Enable, trim register and settle count of the Alrif filter, in the 1.2 V domain.
module alrif_ctrl #(
  parameter int SETTLE_CYCLES = 1024        // clk cycles from bias_ok to ready
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en_req,
  input  logic       trim_load,
  input  logic [2:0] trim_in,
  input  logic       range_in,
  input  logic       bias_ok,
  output logic       en,
  output logic [2:0] trim,
  output logic       range,
  output logic       ready
);

  localparam int WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam logic [WIDTH-1:0] FULL = WIDTH'(SETTLE_CYCLES);
  localparam logic [2:0] NOMINAL_CODE = 3'd3;

  // SYNCHRONISERS
  // en_req comes from the supply supervisor and bias_ok from the filter's own
  // bias, so both are asynchronous to clk. en is registered after the second
  // stage, so that en and ready are both taken from a synchronised en_req and
  // ready cannot be high without en.
  logic en_meta;
  logic en_sync;
  logic bias_meta;
  logic bias_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      en <= 1'b0;
      bias_meta <= 1'b0;
      bias_sync <= 1'b0;
    end else begin
      en_meta <= en_req;
      en_sync <= en_meta;
      en <= en_sync;
      bias_meta <= bias_ok;
      bias_sync <= bias_meta;
    end
  end

  // TRIM AND RANGE REGISTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim <= NOMINAL_CODE;
      range <= 1'b0;
    end else if (trim_load) begin
      trim <= trim_in;
      range <= range_in;
    end
  end

  // SETTLE COUNT
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;

  always_comb begin
    if (!en || !bias_sync || trim_load) count_next = '0;
    else if (count == FULL) count_next = count;
    else count_next = count + 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= count_next;
  end

  // READY
  // Registered from the next state of en, the load and the count, so it falls
  // at the same edge as en, the trim or the range changes. A falling bias_ok
  // reaches it through the synchroniser, two to three clk periods later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready <= 1'b0;
    else ready <= en_sync && bias_sync && count_next == FULL;
  end

endmodule
