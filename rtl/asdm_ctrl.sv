// Test-mode controller that counts carrier edges over a 16 us gate.
`timescale 1ps / 1ps

module asdm_ctrl #(
  parameter int WAIT = 192,  // clocks for the loop to leave saturation
  parameter int GATE = 256
) (
  input  logic       clk,
  input  logic       test,
  input  logic       carrier,
  input  logic [5:0] lim_lo,
  input  logic [5:0] lim_hi,
  output logic [5:0] code,
  output logic       pass
);

  localparam int TIMER_BITS = $clog2(GATE);
  localparam logic [TIMER_BITS-1:0] WAIT_LAST = TIMER_BITS'(WAIT - 1);
  localparam logic [TIMER_BITS-1:0] GATE_LAST = TIMER_BITS'(GATE - 1);

  logic                  test_meta, test_sync;
  logic                  carrier_meta, carrier_sync, carrier_last;
  logic                  gating;
  logic [TIMER_BITS-1:0] timer;
  logic [5:0]            count;
  logic                  rise;
  logic [5:0]            total;

  // SYNCHRONISERS
  always_ff @(posedge clk) begin
    test_meta <= test;
    test_sync <= test_meta;
  end

  // EDGE COUNT
  assign rise  = carrier_sync & ~carrier_last;
  assign total = (rise && count != 6'd63) ? count + 6'd1 : count;

  // Every register below is cleared while the synchronised test is low, so
  // three clocks of TEST low act as the reset.
  always_ff @(posedge clk) begin
    if (!test_sync) begin
      carrier_meta <= 1'b0;
      carrier_sync <= 1'b0;
      carrier_last <= 1'b0;
      gating       <= 1'b0;
      timer        <= '0;
      count        <= '0;
      code         <= '0;
      pass         <= 1'b0;
    end else begin
      carrier_meta <= carrier;
      carrier_sync <= carrier_meta;
      carrier_last <= carrier_sync;
      timer        <= timer + 1'b1;

      if (!gating) begin
        if (timer == WAIT_LAST) begin
          gating <= 1'b1;
          timer  <= '0;
        end
      end else if (timer == GATE_LAST) begin
        // pass comes from the count being loaded, not from code
        code  <= total;
        pass  <= (lim_lo <= total) && (total <= lim_hi);
        count <= '0;
      end else begin
        count <= total;
      end
    end
  end

endmodule
