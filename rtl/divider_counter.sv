module divider_counter #(
  parameter int Width = 6
) (
  input  logic             divclk,
  input  logic             divclk_rst_n,
  input  logic             refclk,
  input  logic             rst_n,
  output logic [Width-1:0] count
);

  logic [Width-1:0] binary;
  logic [Width-1:0] binary_next;
  logic [Width-1:0] gray;

  assign binary_next = binary + 1'b1;

  // divclk domain: one gray bit moves per edge, so a sample in refclk is the old or the new count
  always_ff @(posedge divclk or negedge divclk_rst_n) begin
    if (!divclk_rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary_next;
      gray <= binary_next ^ (binary_next >> 1);
    end
  end

  // two flops into refclk
  logic [Width-1:0] gray_meta;
  logic [Width-1:0] gray_sync;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // gray to binary
  logic [Width-1:0] decoded;

  always_comb begin
    for (int i = 0; i < Width; i++) decoded[i] = ^(gray_sync >> i);
  end

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) count <= '0;
    else count <= decoded;
  end

endmodule
