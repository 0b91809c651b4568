`timescale 1ns / 1ps

module brs_seq #(
    parameter int WIN_LOG2 = 17,
    parameter int HOLD_CYCLES = 32,
    parameter int GUARD_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rail_ok,
    input  logic        cal_req,
    input  logic        bit_in,
    output logic        run,
    output logic        hold,
    output logic        mrst,
    output logic        sink_en,
    output logic        cal_busy,
    output logic [17:0] gain,
    output logic        gain_valid,
    output logic [17:0] read,
    output logic        read_valid,
    output logic        frame,
    output logic        next_rst_a,
    output logic        next_rst_b,
    output logic        next_chop
);

  localparam int PERIOD = 16;
  localparam int PREP_CYCLES = 2;
  localparam int WIN_PERIODS = (1 << WIN_LOG2) / PERIOD;
  localparam int GUARD_PERIODS = GUARD_CYCLES / PERIOD;
  localparam int COUNT_W = WIN_LOG2 + 1;
  localparam int SUM_W = 2 * WIN_LOG2;
  localparam int LEFT_W = WIN_LOG2 > 8 ? WIN_LOG2 - 3 : 6;
  localparam int HOLD_W = $clog2(HOLD_CYCLES + 1);

  typedef enum logic [2:0] {
    HOLDING, WAITING, GUARD_OFF, WIN_OFF, GUARD_ON, WIN_ON, IDLE, READING
  } activity_t;

  function automatic logic counted(activity_t a);
    return a == WIN_OFF || a == WIN_ON || a == READING;
  endfunction

  // reset release and input synchronisers
  logic [1:0] rst_sync;
  logic       rst_i_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= '0;
    else rst_sync <= {rst_sync[0], 1'b1};

  assign rst_i_n = rst_sync[1];

  logic [1:0] rail_sync;
  logic [2:0] req_sync;

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      rail_sync <= '0;
      req_sync  <= '0;
    end else begin
      rail_sync <= {rail_sync[0], rail_ok};
      req_sync  <= {req_sync[1:0], cal_req};
    end

  wire rail_good = rail_sync[1];
  wire req_edge = req_sync[1] & ~req_sync[2];

  // period schedule
  activity_t             act, next_act;
  logic [LEFT_W-1:0]     left, next_left;
  logic                  decided, fresh, cal_pending;
  logic [3:0]            pos;
  logic [HOLD_W-1:0]     hold_count;

  // tally, a cycle behind the schedule because BIT is registered at the end of its cycle
  logic                  tally, tally_first, tally_last;
  activity_t             tally_act;
  logic [COUNT_W-1:0]    count;
  logic [SUM_W-1:0]      sum, sum_off;

  wire [COUNT_W-1:0] count_new = (tally_first ? '0 : count) + COUNT_W'(bit_in);
  wire [SUM_W-1:0]   sum_new = (tally_first ? '0 : sum) + SUM_W'(count_new);

  // gain in counts with 8 fraction bits, one count being S / 2^(WIN_LOG2-1)
  logic signed [SUM_W+9:0] diff, scaled;

  always_comb begin
    diff = $signed({10'b0, sum_new}) - $signed({10'b0, sum_off});
    if (WIN_LOG2 >= 9) scaled = diff >>> (WIN_LOG2 - 9);
    else scaled = diff <<< (9 - WIN_LOG2);
  end

  wire [17:0] gain_new = scaled < 0 ? '0 : (scaled >>> 18) != 0 ? '1 : scaled[17:0];

  // successor of the current period
  activity_t         succ_act, start_act;
  logic [LEFT_W-1:0] succ_left, start_left;

  always_comb begin
    succ_act  = act;
    succ_left = left - 1'b1;
    if (cal_pending && (act == IDLE || act == READING)) begin
      succ_act  = GUARD_OFF;
      succ_left = LEFT_W'(GUARD_PERIODS);
    end else if (left <= 1) begin
      case (act)
        GUARD_OFF: begin succ_act = WIN_OFF;  succ_left = LEFT_W'(WIN_PERIODS);   end
        WIN_OFF:   begin succ_act = GUARD_ON; succ_left = LEFT_W'(GUARD_PERIODS); end
        GUARD_ON:  begin succ_act = WIN_ON;   succ_left = LEFT_W'(WIN_PERIODS);   end
        IDLE:      begin succ_act = READING;  succ_left = LEFT_W'(WIN_PERIODS);   end
        default:   begin succ_act = IDLE;     succ_left = LEFT_W'(1);             end
      endcase
    end
    if (decided) begin
      start_act  = next_act;
      start_left = next_left;
    end else begin
      start_act  = succ_act;
      start_left = succ_left;
    end
  end

  // cycle state for the clock generator, which takes it at the handover half a cycle later
  // both reset lines high is a reset-only cycle, one high selects the other pair, none holds
  logic [3:0] chop_count;
  logic [1:0] prep;

  wire starting = rail_good && act == HOLDING && hold_count == HOLD_W'(HOLD_CYCLES - 1);
  wire [3:0] chop_next = chop_count + 1'b1;

  always_ff @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      next_rst_a <= 1'b0;
      next_rst_b <= 1'b0;
      next_chop  <= 1'b0;
      frame      <= 1'b0;
      chop_count <= '0;
      prep       <= '0;
    end else if (!rail_good || (act == HOLDING && !starting)) begin
      next_rst_a <= 1'b0;
      next_rst_b <= 1'b0;
      next_chop  <= 1'b0;
      frame      <= 1'b0;
      chop_count <= '0;
      prep       <= '0;
    end else if (starting) begin
      next_rst_a <= 1'b1;
      next_rst_b <= 1'b1;
      prep       <= 2'(PREP_CYCLES - 1);
    end else if (prep != 0) begin
      prep <= prep - 1'b1;
    end else if (next_rst_a && next_rst_b) begin
      // first active cycle, pair A, opens the first chop period
      next_rst_a <= 1'b0;
      frame      <= 1'b1;
      chop_count <= '0;
      next_chop  <= 1'b0;
    end else begin
      next_rst_a <= next_rst_b;
      next_rst_b <= next_rst_a;
      chop_count <= chop_next;
      frame      <= chop_next == 0;
      next_chop  <= chop_next[3];
    end

  // plain always, because always_ff may not hold the $display lines
  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      act         <= HOLDING;
      next_act    <= HOLDING;
      left        <= '0;
      next_left   <= '0;
      decided     <= 1'b0;
      fresh       <= 1'b0;
      cal_pending <= 1'b0;
      pos         <= '0;
      hold_count  <= '0;
      run         <= 1'b0;
      hold        <= 1'b1;
      mrst        <= 1'b1;
      sink_en     <= 1'b0;
      cal_busy    <= 1'b0;
      tally       <= 1'b0;
      tally_first <= 1'b0;
      tally_last  <= 1'b0;
      tally_act   <= HOLDING;
      count       <= '0;
      sum         <= '0;
      sum_off     <= '0;
      gain        <= '0;
      gain_valid  <= 1'b0;
      read        <= '0;
      read_valid  <= 1'b0;
    end else if (!rail_good || act == HOLDING) begin
      // a lost rail drops the window in progress and both flags
      if (!rail_good) begin
        hold_count <= '0;
        run        <= 1'b0;
        hold       <= 1'b1;
        gain_valid <= 1'b0;
        read_valid <= 1'b0;
        cal_busy   <= 1'b0;
        act        <= HOLDING;
      end else if (hold_count == HOLD_W'(HOLD_CYCLES - 1)) begin
        run      <= 1'b1;
        hold     <= 1'b0;
        cal_busy <= 1'b1;
        act      <= WAITING;
      end else begin
        hold_count <= hold_count + 1'b1;
      end
      mrst        <= 1'b1;
      sink_en     <= 1'b0;
      decided     <= 1'b0;
      cal_pending <= 1'b0;
      tally       <= 1'b0;
      tally_first <= 1'b0;
      tally_last  <= 1'b0;
    end else begin
      hold_count <= '0;
      pos <= frame ? 4'd1 : pos + 1'b1;

      if (req_edge && !cal_busy) begin
        cal_pending <= 1'b1;
        cal_busy    <= 1'b1;
      end

      // decide one cycle before the frame, so mrst can lead a new window
      if (act != WAITING && pos == 4'(PERIOD - 1) && !frame) begin
        decided   <= 1'b1;
        next_act  <= succ_act;
        next_left <= succ_left;
        mrst      <= counted(succ_act) && succ_act != act;
      end else begin
        mrst <= act == WAITING && !frame;
      end

      if (frame) begin
        decided <= 1'b0;
        if (act == WAITING) begin
          act   <= GUARD_OFF;
          left  <= LEFT_W'(GUARD_PERIODS);
          fresh <= 1'b0;
        end else begin
          act   <= start_act;
          left  <= start_left;
          fresh <= decided && mrst;
          if (start_act == GUARD_OFF) cal_pending <= 1'b0;
        end
        sink_en <= act != WAITING && (start_act == GUARD_ON || start_act == WIN_ON);
      end

      // tally of the cycle that ended at this edge
      tally       <= counted(act);
      tally_first <= counted(act) && fresh && pos == 1;
      tally_last  <= counted(act) && left == 1 && frame;
      tally_act   <= act;

      if (tally) begin
        count <= count_new;
        sum   <= sum_new;
      end

      if (tally && tally_last)
        case (tally_act)
          WIN_OFF: sum_off <= sum_new;
          WIN_ON: begin
            gain       <= gain_new;
            gain_valid <= 1'b1;
            cal_busy   <= 1'b0;
`ifndef SYNTHESIS
            $display("brs_seq: gain %0d at %0.3f us", gain_new, $realtime / 1000.0);
`endif
          end
          READING: begin
            read       <= 18'(count_new);
            read_valid <= gain_valid;
`ifndef SYNTHESIS
            $display("brs_seq: read %0d at %0.3f us", count_new, $realtime / 1000.0);
`endif
          end
          default: ;
        endcase
    end

endmodule
