// Banlag controller: power-up trim search, code loads and release restarts.

// Host rules for LOAD: keep LOAD high for at least 8 ns, and hold CODE and GAIN stable from the
// rising edge of LOAD until 16 ns after it. The code is captured two to three cycles after LOAD rises.

module banlag_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [9:0] code,
  input  logic       load,
  input  logic [1:0] gain,
  input  logic [6:0] trim_in,
  input  logic       trim_use,
  input  logic       dec,
  output logic [6:0] trim,
  output logic [6:0] trim_out,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       err,
  output logic [1:0] gain_q,
  output logic [4:0] fine,
  output logic       sel,
  output logic       selb,
  output logic       arm,
  output logic       rrst,
  output logic [2:0] pre,
  output logic       start2,
  output logic       hold,
  output logic       cal_en
);

  localparam logic [4:0] K_MAX = 5'd27;
  localparam logic [6:0] TRIM_MID = 7'd64;
  localparam logic [2:0] START_WAIT = 3'd4;

  typedef enum logic [3:0] {
    S_IDLE,      // first cycle after reset release
    S_START,     // lines starting before the first trial
    S_SEARCH,
    S_STOP,      // restart step 1
    S_DRAIN,     // restart step 2
    S_SETUP,     // restart step 3
    S_ARM,       // restart step 4
    S_RUN
  } state_t;

  state_t     state;
  logic [1:0] rst_sync;
  logic       rst_q;
  logic [2:0] load_sync;
  logic [2:0] wait_count;
  logic [2:0] bit_index;
  logic       second_cycle;
  logic [4:0] held_k;
  logic [4:0] held_f;
  logic [9:0] pend_code;
  logic [1:0] pend_gain;
  logic       pending;

  logic       load_rise;
  logic [4:0] new_k;
  logic [4:0] new_f;
  logic       load_valid;
  logic [6:0] trial_bit;
  logic [6:0] decided;
  logic [3:0] start_pair;

  // RESET AND LOAD SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_sync <= 2'b00;
    end else begin
      rst_sync <= {rst_sync[0], 1'b1};
    end
  end
  assign rst_q = rst_sync[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      load_sync <= 3'b000;
    end else begin
      load_sync <= {load_sync[1:0], load};
    end
  end
  assign load_rise = load_sync[1] & ~load_sync[2];

  // DECODE
  assign new_k = code[9:5];
  assign new_f = code[4:0];
  assign load_valid = (new_k <= K_MAX);
  assign trial_bit = 7'd1 << bit_index;
  assign decided = dec ? (trim & ~trial_bit) : trim;

  // The first release edge passes at sample slot K[0], so the release ring starts at slot
  // (K[0] - K) mod 32, which is even. Half of it is (-K[4:1]) mod 16.
  assign start_pair = 4'd0 - held_k[4:1];

  // MAIN SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_IDLE;
      wait_count   <= 3'd0;
      bit_index    <= 3'd6;
      second_cycle <= 1'b0;
      held_k       <= 5'd0;
      held_f       <= 5'd0;
      pend_code    <= 10'd0;
      pend_gain    <= 2'd0;
      pending      <= 1'b0;
      trim         <= TRIM_MID;
      trim_out     <= 7'd0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      err          <= 1'b0;
      gain_q       <= 2'd0;
      fine         <= 5'd0;
      sel          <= 1'b0;
      selb         <= 1'b0;
      arm          <= 1'b0;
      rrst         <= 1'b1;
      pre          <= 3'd0;
      start2       <= 1'b0;
      hold         <= 1'b0;
      cal_en       <= 1'b0;
    end else if (!rst_q) begin
      state <= S_IDLE;
    end else begin

      case (state)
        // The code on CODE when RSTN rises is the first one run, so no load is needed after reset
        S_IDLE: begin
          if (load_valid) begin
            pend_code <= code;
            pend_gain <= gain;
            pending   <= 1'b1;
          end else begin
            err <= 1'b1;
          end
          if (trim_use) begin
            trim     <= trim_in;
            trim_out <= trim_in;
            cal_done <= 1'b1;
            state    <= S_STOP;
          end else begin
            cal_en     <= 1'b1;
            rrst       <= 1'b1;
            arm        <= 1'b1;
            fine       <= 5'd0;
            sel        <= 1'b0;
            selb       <= 1'b1;
            wait_count <= START_WAIT - 3'd1;
            state      <= S_START;
          end
        end

        S_START: begin
          if (wait_count == 3'd0) begin
            bit_index    <= 3'd6;
            second_cycle <= 1'b0;
            trim         <= TRIM_MID;
            state        <= S_SEARCH;
          end else begin
            wait_count <= wait_count - 3'd1;
          end
        end

        // Each trial holds for two cycles. The decision is read at the edge that ends the second one,
        // and the next trial goes out on the same edge.
        S_SEARCH: begin
          second_cycle <= ~second_cycle;
          if (second_cycle) begin
            if (bit_index == 3'd0) begin
              trim     <= decided;
              trim_out <= decided;
              cal_fail <= (decided == 7'd0) || (decided == 7'd127);
              cal_done <= 1'b1;
              cal_en   <= 1'b0;
              state    <= S_STOP;
            end else begin
              trim      <= decided | (trial_bit >> 1);
              bit_index <= bit_index - 3'd1;
            end
          end
        end

        // Restart of the release side
        S_STOP: begin
          arm  <= 1'b0;
          rrst <= 1'b1;
          if (pending) begin
            held_k  <= pend_code[9:5];
            held_f  <= pend_code[4:0];
            gain_q  <= pend_gain;
            pending <= 1'b0;
          end
          state <= S_DRAIN;
        end

        S_DRAIN: begin
          state <= S_SETUP;
        end

        S_SETUP: begin
          fine   <= held_f;
          sel    <= held_k[0];
          selb   <= ~held_k[0];
          pre    <= start_pair[3:1];
          start2 <= start_pair[0];
          rrst   <= 1'b0;
          state  <= S_ARM;
        end

        S_ARM: begin
          arm   <= 1'b1;
          state <= S_RUN;
        end

        S_RUN: begin
          if (pending) begin
            state <= S_STOP;
          end
        end

        default: state <= S_IDLE;
      endcase

      // Loads come last, so a load on the edge that takes the pending one is kept
      if (load_rise) begin
        if (!load_valid) begin
          err <= 1'b1;
        end else begin
          err <= 1'b0;
          if (state == S_RUN && !pending && new_f == held_f && new_k == held_k + 5'd4) begin
            held_k <= new_k;
            hold   <= ~hold;
            gain_q <= gain;
          end else begin
            pend_code <= code;
            pend_gain <= gain;
            pending   <= 1'b1;
          end
        end
      end
    end
  end

endmodule
