// ==========================================================================
// crivreg_seq.sv - power-up sequencer: EN filter, timer, state
// ==========================================================================
// Supplied from VIN. Times at 10 MHz.
module crivreg_seq (
  input  logic CLK,                      // 8 to 12 MHz, always on
  input  logic RST_N,                    // asynchronous, low while VIN ramps
  input  logic EN,                       // asynchronous request
  input  logic BIAS_OK,                  // from the bias, asynchronous
  output logic EN_BIAS,
  output logic EN_REG,
  output logic READY
);

  localparam int BIAS_MIN = 24;          // cycles: the bias settles, 2 us at 12 MHz
  localparam int RAMP_LEN = 192;         // cycles, 16 us at 12 MHz

  // ---- clock gate: latch open while CLK is low, then AND ----
  // Only the EN sampler is clocked in OFF and ON, for the logic current;
  // the rest while the reset releases or a change is due.
  logic rst_n, busy, gate;
  always_latch
    if (!CLK) gate = !rst_n || busy;
  wire clk_g = CLK & gate;

  // ---- reset: asserted at once, released through two flops ----
  logic rst_q1;
  always_ff @(posedge clk_g or negedge RST_N)
    if (!RST_N) begin
      rst_q1 <= 1'b0;
      rst_n  <= 1'b0;
    end else begin
      rst_q1 <= 1'b1;
      rst_n  <= rst_q1;
    end

  // ---- EN: two synchronising flops, two more samples ----
  // Three equal samples in a row act: a pulse under 2 cycles spans at most
  // two sampling edges, one of 3 cycles or more at least three.
  logic [1:0] en_sync, en_hist;
  always_ff @(posedge CLK or negedge rst_n)
    if (!rst_n) begin
      en_sync <= 2'b00;
      en_hist <= 2'b00;
    end else begin
      en_sync <= {en_sync[0], EN};
      en_hist <= {en_hist[0], en_sync[1]};
    end
  wire en_high = en_sync[1] & en_hist[0] & en_hist[1];
  wire en_low  = ~(en_sync[1] | en_hist[0] | en_hist[1]);

  // ---- BIAS_OK: two synchronising flops ----
  // Clocked in BIAS: its 24 cycles flush a stale sample.
  logic [1:0] ok_sync;
  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) ok_sync <= 2'b00;
    else        ok_sync <= {ok_sync[0], BIAS_OK};

  // ---- state: the outputs are its flops ----
  // {READY, EN_REG, EN_BIAS}: OFF 000, BIAS 001, RAMP 011, ON 111. Each step
  // up changes one bit, so no output glitches; EN_REG never leads EN_BIAS.
  localparam logic [2:0] OFF  = 3'b000;
  localparam logic [2:0] BIAS = 3'b001;
  localparam logic [2:0] RAMP = 3'b011;
  localparam logic [2:0] ON   = 3'b111;

  (* fsm_encoding = "none" *) logic [2:0] state;
  logic [7:0] cnt;                       // cycles in BIAS or RAMP
  assign busy = !((state == OFF && !en_high) || (state == ON && !en_low));
  always_ff @(posedge clk_g or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      cnt   <= '0;
    end else begin
      case (state)
        OFF:
          if (en_high) begin
            state <= BIAS;
            cnt   <= '0;
          end
        BIAS:
          if (en_low)
            state <= OFF;
          else if (cnt == 8'(BIAS_MIN - 1)) begin
            if (ok_sync[1]) begin
              state <= RAMP;
              cnt   <= '0;
            end
          end else
            cnt <= cnt + 8'd1;
        RAMP:
          if (en_low)
            state <= OFF;
          else if (cnt == 8'(RAMP_LEN - 1))
            state <= ON;
          else
            cnt <= cnt + 8'd1;
        ON:
          if (en_low)
            state <= OFF;
        default:
          state <= OFF;
      endcase
    end

  assign EN_BIAS = state[0];
  assign EN_REG  = state[1];
  assign READY   = state[2];

endmodule
