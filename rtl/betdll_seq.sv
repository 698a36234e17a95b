module betdll_seq #(
  parameter int RESET_UPDATES = 16,
  parameter int SETTLE_UPDATES = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       force_on,
  input  logic       restart,
  input  logic       preset_entry,
  input  logic [1:0] preset_band,
  input  logic [7:0] preset_code,
  input  logic [1:0] force_band,
  input  logic [7:0] force_code,
  input  logic [8:1] q,
  input  logic [7:0] code,
  input  logic       locked,
  input  logic       lock_event,
  output logic [3:0] state,
  output logic       load,
  output logic [1:0] load_band,
  output logic [7:0] load_code,
  output logic       start,
  output logic       stop,
  output logic       lock_declare,
  output logic       rail_event,
  output logic       band_err_event,
  output logic       harmonic_event
);

  localparam logic [3:0] RESET    = 4'd0;
  localparam logic [3:0] SETTLE   = 4'd1;
  localparam logic [3:0] SAMPLE   = 4'd2;
  localparam logic [3:0] LOOP     = 4'd3;
  localparam logic [3:0] FORCED   = 4'd5;
  localparam logic [3:0] BAND_ERR = 4'd6;
  localparam logic [3:0] HARMONIC = 4'd7;

  localparam logic [7:0] SEARCH_CODE = 8'd16;
  localparam int SAMPLES = 16;
  localparam int ACCEPT_HITS = 12;
  localparam int RAIL_UPDATES = 64;
  localparam int CHECK_SAMPLES = 16;
  localparam int CHECK_MISSES = 8;
  localparam int RESTART_LIMIT = 3;
  localparam int TRIAL_FAILS = 2;

  logic [3:0] mode, mode_next;
  logic [5:0] updates, updates_next;
  logic [4:0] hits, hits_next;
  logic [1:0] search_band, search_band_next;
  logic       last_try, last_try_next;
  logic [6:0] rail_updates, rail_updates_next;
  logic [4:0] check_samples, check_samples_next;
  logic [4:0] check_misses, check_misses_next;
  logic       trial, trial_next;
  logic [1:0] failed_trials, failed_trials_next;
  logic [1:0] restarts, restarts_next;

  logic band_match, lock_match;
  logic rail_push, checking, last_restart, raise_harmonic;
  logic [4:0] hits_now, misses_now;

  betdll_words words (.q(q), .band_match(band_match), .lock_match(lock_match));

  // votes that push the code further into the rail it sits on
  assign rail_push = (code == 8'd0 && q[8]) || (code == 8'd255 && !q[8]);

  assign hits_now   = hits + {4'd0, band_match};
  assign misses_now = check_misses + {4'd0, !lock_match};

  // a block runs in lock, and once in acquisition after the carry and borrow condition
  assign checking = locked || trial;

  // harmonic and rail restarts since the last declared lock
  assign last_restart = restarts >= RESTART_LIMIT - 1;

  // a block of 8 misses, or the last of consecutive failed trials
  assign raise_harmonic = misses_now >= CHECK_MISSES
                          || (trial && misses_now != 5'd0 && failed_trials == TRIAL_FAILS - 1);

  assign state = (mode == LOOP && locked) ? 4'd4 : mode;

  always_comb begin
    mode_next          = mode;
    updates_next       = updates;
    hits_next          = hits;
    search_band_next   = search_band;
    last_try_next      = last_try;
    rail_updates_next  = '0;
    check_samples_next = '0;
    check_misses_next  = '0;
    trial_next         = 1'b0;
    failed_trials_next = '0;
    restarts_next      = restarts;
    load               = 1'b0;
    load_band          = 2'd0;
    load_code          = 8'd255;
    start              = 1'b0;
    stop               = 1'b0;
    lock_declare       = 1'b0;
    rail_event         = 1'b0;
    band_err_event     = 1'b0;
    harmonic_event     = 1'b0;

    if (!enable || restart) begin
      mode_next     = RESET;
      updates_next  = '0;
      restarts_next = '0;
      load          = 1'b1;
      stop          = 1'b1;
    end else if (force_on) begin
      mode_next = FORCED;
      load      = 1'b1;
      load_band = force_band;
      load_code = force_code;
      stop      = 1'b1;
    end else if (mode == FORCED) begin
      mode_next = LOOP;
      start     = 1'b1;
    end else if (preset_entry) begin
      mode_next = LOOP;
      load      = 1'b1;
      load_band = preset_band;
      load_code = preset_code;
      start     = 1'b1;
    end else begin
      case (mode)
        RESET: begin
          updates_next = updates + 6'd1;
          if (updates == RESET_UPDATES - 1) begin
            mode_next        = SETTLE;
            updates_next     = '0;
            search_band_next = 2'd0;
            last_try_next    = 1'b0;
            load             = 1'b1;
            load_code        = SEARCH_CODE;
          end
        end

        SETTLE: begin
          updates_next = updates + 6'd1;
          if (updates == SETTLE_UPDATES - 1) begin
            mode_next    = SAMPLE;
            updates_next = '0;
            hits_next    = '0;
          end
        end

        SAMPLE: begin
          updates_next = updates + 6'd1;
          hits_next    = hits_now;
          if (updates == SAMPLES - 1) begin
            updates_next = '0;
            if (hits_now >= ACCEPT_HITS) begin
              mode_next = LOOP;
              start     = 1'b1;
            end else if (search_band != 2'd3) begin
              mode_next        = SETTLE;
              search_band_next = search_band + 2'd1;
              load             = 1'b1;
              load_band        = search_band + 2'd1;
              load_code        = SEARCH_CODE;
            end else if (!last_try) begin
              // last try at the longest delay the line has
              mode_next     = SETTLE;
              last_try_next = 1'b1;
              load          = 1'b1;
              load_band     = 2'd3;
              load_code     = 8'd0;
            end else begin
              mode_next      = BAND_ERR;
              load           = 1'b1;
              band_err_event = 1'b1;
            end
          end
        end

        LOOP: begin
          trial_next         = trial;
          failed_trials_next = failed_trials;
          if (rail_push)
            rail_updates_next = rail_updates + 7'd1;
          if (checking) begin
            check_samples_next = check_samples + 5'd1;
            check_misses_next  = misses_now;
          end

          if (rail_push && rail_updates == RAIL_UPDATES - 1) begin
            rail_event         = 1'b1;
            load               = 1'b1;
            stop               = 1'b1;
            rail_updates_next  = '0;
            check_samples_next = '0;
            check_misses_next  = '0;
            trial_next         = 1'b0;
            failed_trials_next = '0;
            if (last_restart) begin
              mode_next      = BAND_ERR;
              band_err_event = 1'b1;
            end else begin
              mode_next        = SETTLE;
              updates_next     = '0;
              search_band_next = 2'd0;
              last_try_next    = 1'b0;
              load_code        = SEARCH_CODE;
              restarts_next    = restarts + 2'd1;
            end
          end else if (checking && check_samples == CHECK_SAMPLES - 1) begin
            check_samples_next = '0;
            check_misses_next  = '0;
            trial_next         = 1'b0;
            failed_trials_next = '0;
            if (raise_harmonic) begin
              harmonic_event    = 1'b1;
              load              = 1'b1;
              stop              = 1'b1;
              rail_updates_next = '0;
              if (last_restart) begin
                mode_next      = BAND_ERR;
                band_err_event = 1'b1;
              end else begin
                mode_next     = HARMONIC;
                load_code     = SEARCH_CODE;
                restarts_next = restarts + 2'd1;
              end
            end else if (trial && misses_now == 5'd0) begin
              lock_declare  = 1'b1;
              restarts_next = '0;
            end else if (trial) begin
              failed_trials_next = failed_trials + 2'd1;
            end
          end else if (!checking && lock_event) begin
            trial_next = 1'b1;
          end
        end

        HARMONIC: begin
          mode_next        = SETTLE;
          updates_next     = '0;
          search_band_next = 2'd0;
          last_try_next    = 1'b0;
        end

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode          <= RESET;
      updates       <= '0;
      hits          <= '0;
      search_band   <= 2'd0;
      last_try      <= 1'b0;
      rail_updates  <= '0;
      check_samples <= '0;
      check_misses  <= '0;
      trial         <= 1'b0;
      failed_trials <= '0;
      restarts      <= '0;
    end else begin
      mode          <= mode_next;
      updates       <= updates_next;
      hits          <= hits_next;
      search_band   <= search_band_next;
      last_try      <= last_try_next;
      rail_updates  <= rail_updates_next;
      check_samples <= check_samples_next;
      check_misses  <= check_misses_next;
      trial         <= trial_next;
      failed_trials <= failed_trials_next;
      restarts      <= restarts_next;
    end
  end

endmodule
