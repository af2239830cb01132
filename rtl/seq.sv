`timescale 1ns / 1ps
// seq: the start-up sequencer (Sasra architecture, Operating sequence steps 1 to 7; second review of the
// plan, cases 2 and 5).
//   1 reset      rst_cyc cycles: DAC at mid-code, band 8, realignment off, the ring restarted from a
//                reference edge (restart for the first RESTART_CYC cycles)
//   2..4         band search, fine search, step measurement (band_search; its phase gives the state)
//   5 acquire    after RESTART_CYC cycles of restart with the found band and code loaded (the ring
//                started again from a reference edge), realignment on, the gear's gains for acq_cyc
//                reference edges (the filter's updates), then the tracking gains
//   6 track      tracking gains; drift hops enabled
//   7 loss       a loss of lock in 5 or 6 counts the present band at the rail its decisions point to
//                (band_search's reach count, shown as 3): where the band cannot hold N * fref, to 2 at
//                once, else 3 (fine search in the present band); 4 then scales the last step table where
//                it can (band_search); the second failure in a row goes to 2.
//                Lock held for OK_CYC cycles clears the failure count.
// A new legal N (12..18) accepted outside reset clears lock and restarts at the band search: restart
// rises one edge before the new N reaches the divider and stays up at least RESTART_CYC cycles after it
// (case 5). An illegal N is refused (n_bad) and the last legal one kept.
// `restart` asks the divider to hold its count clear and the mux on the reference, so that the ring starts
// from the next reference edge when it falls; the divider has no such input yet.
// preset (benches): when rst falls, straight to acquire with the preset band and code (no restart); the
// edge at which rst is first seen low is the gear's first.
module seq #(
    parameter int RESTART_CYC = 2,
    parameter int OK_CYC      = 4096
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       preset,
    input  logic [4:0] n_in,
    input  logic [7:0] rst_cyc,
    input  logic [7:0] acq_cyc,
    output logic       bs_start,
    output logic       bs_from_band,
    output logic       bs_reach,    // a loss's search: the present band's reach counted first
    output logic       bs_abort,
    input  logic       bs_done,
    input  logic [1:0] bs_phase,
    input  logic       lock,
    input  logic       loss,
    output logic [2:0] state,       // 0 held in reset, 1 reset, 2 band, 3 fine, 4 step, 5 acquire, 6 track,
                                    // 7 ring restart (entering acquire, or a new N)
    output logic       s_reset,     // step 1: DAC at mid-code, band 8
    output logic       s_search,    // steps 2..4: the search drives the lines
    output logic       s_load,      // entering acquire: the found band and code
    output logic       restart,
    output logic       rl_en,
    output logic       gear,        // acquisition gains
    output logic       track,       // drift enabled
    output logic       lock_en,
    output logic [4:0] n_q,         // accepted N
    output logic       n_bad,
    output logic [1:0] fails
);
  typedef enum logic [2:0] {Q_HOLD, Q_RESET, Q_SEARCH, Q_LOAD, Q_ACQ, Q_TRACK, Q_NCHG} q_t;
  q_t q;
  logic [7:0]  cnt;
  logic [12:0] okc;
  logic [4:0]  n_pend;
  logic [2:0]  last_st;  // the search's last state, shown while the search reports idle
  logic        n_legal, n_new, fail2;

  assign n_legal = n_in >= 5'd12 && n_in <= 5'd18;
  assign n_new   = n_legal && n_in != n_q && q != Q_HOLD && !rst;
  assign n_bad   = !n_legal;
  assign fail2   = fails != 2'd0;  // this loss is the second in a row

  always_comb begin
    bs_start     = 1'b0;
    bs_from_band = 1'b1;
    bs_reach     = 1'b0;
    case (q)
      Q_RESET: bs_start = cnt == 0 && !n_new;
      Q_NCHG:  bs_start = cnt == 0;
      Q_ACQ, Q_TRACK:
        if (loss && !n_new) begin
          bs_start     = 1'b1;
          bs_from_band = fail2;
          bs_reach     = !fail2;
        end
      default: ;
    endcase
  end
  assign bs_abort = n_new;

  always_ff @(posedge clk) begin
    if (q != Q_SEARCH) last_st <= bs_from_band ? 3'd2 : 3'd3;  // the state a search starts in
    else if (bs_phase != 2'd0) last_st <= 3'd1 + 3'(bs_phase);
    if (rst) begin
      q      <= Q_HOLD;
      cnt    <= '0;
      okc    <= '0;
      fails  <= '0;
      n_q    <= n_legal ? n_in : 5'd16;
      n_pend <= n_legal ? n_in : 5'd16;
    end else if (n_new && q != Q_NCHG) begin
      q      <= Q_NCHG;
      cnt    <= 8'(RESTART_CYC);
      n_pend <= n_in;
      fails  <= '0;
    end else begin
      case (q)
        Q_HOLD:
          if (preset) begin  // this edge is the gear's first
            if (acq_cyc <= 8'd1) q <= Q_TRACK;
            else begin
              q   <= Q_ACQ;
              cnt <= acq_cyc - 8'd2;
            end
          end else begin
            q   <= Q_RESET;
            cnt <= rst_cyc;
          end
        Q_RESET:
          if (cnt == 0) begin
            q      <= Q_SEARCH;
          end else cnt <= cnt - 1'b1;
        Q_SEARCH:
          if (bs_done) begin
            q   <= Q_LOAD;
            cnt <= 8'(RESTART_CYC - 1);
          end
        Q_LOAD:
          if (cnt == 0) begin
            if (acq_cyc == 8'd0) q <= Q_TRACK;
            else begin
              q   <= Q_ACQ;
              cnt <= acq_cyc - 8'd1;
            end
          end else cnt <= cnt - 1'b1;
        Q_NCHG: begin
          if (cnt == 8'(RESTART_CYC)) n_q <= n_pend;
          if (n_new) begin  // yet another N while restarting: take it and restart the count
            n_pend <= n_in;
            cnt    <= 8'(RESTART_CYC);
          end else if (cnt == 0) begin
            q      <= Q_SEARCH;
          end else cnt <= cnt - 1'b1;
        end
        default: begin  // Q_ACQ, Q_TRACK
          if (loss) begin
            q      <= Q_SEARCH;
            fails  <= fail2 ? 2'd0 : 2'd1;
            okc    <= '0;
          end else begin
            if (q == Q_ACQ) begin
              if (cnt == 0) q <= Q_TRACK;
              else cnt <= cnt - 1'b1;
            end
            if (!lock) okc <= '0;
            else if (okc == 13'(OK_CYC - 1)) fails <= '0;
            else okc <= okc + 1'b1;
          end
        end
      endcase
    end
  end

  always_comb begin
    case (q)
      Q_HOLD:   state = 3'd0;
      Q_RESET:  state = 3'd1;
      Q_SEARCH: state = bs_phase == 2'd0 ? last_st : 3'd1 + 3'(bs_phase);
      Q_ACQ:    state = 3'd5;
      Q_TRACK:  state = 3'd6;
      default:  state = 3'd7;  // Q_LOAD, Q_NCHG
    endcase
  end
  assign s_reset  = q == Q_RESET || q == Q_NCHG || (q == Q_HOLD && !preset);  // HOLD: the cycle rst falls
  assign s_search = q == Q_SEARCH;
  assign s_load   = q == Q_LOAD;
  assign restart  = (q == Q_HOLD && !preset) || (q == Q_RESET && cnt >= rst_cyc - 8'(RESTART_CYC - 1))
                 || q == Q_LOAD || q == Q_NCHG;
  assign rl_en    = q == Q_ACQ || q == Q_TRACK || (q == Q_HOLD && preset);  // no gap as rst falls
  assign gear     = q == Q_ACQ || (q == Q_HOLD && preset && acq_cyc != 8'd0);
  assign track    = q == Q_TRACK;
  assign lock_en  = q == Q_ACQ || q == Q_TRACK;
endmodule
