//------------------------------------------------------------------------------
// mdll_sequencer.sv   start-up, calibration, lock and standby sequencer
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module mdll_sequencer (
    input  logic       clk,
    input  logic       rst_n,

    // configuration from the register block
    input  logic       config_load,
    input  logic       cfg_enable,
    input  logic [3:0] cfg_n,
    input  logic       cfg_standby,
    input  logic       cfg_force_search,
    input  logic [5:0] cfg_lock_count,
    input  logic [3:0] cfg_loss_count,
    input  logic       cfg_override,
    input  logic [2:0] cfg_band,

    // synchronised core inputs
    input  logic [9:0] wrap_count,
    input  logic       early,
    input  logic       late,
    input  logic       vlo,
    input  logic       vhi,

    // core controls
    output logic       en,
    output logic       ringen,
    output logic       cntrstn,
    output logic       pdrstn,
    output logic       injen,
    output logic [3:0] n_code,
    output logic [2:0] band_code,
    output logic       acqup,
    output logic       acqdn,
    output logic       pumpen,
    output logic       preset,
    output logic       hold,
    output logic       outen,
    output logic       lock,

    // status
    output logic [3:0] state,
    output logic [2:0] band,
    output logic       search_fail,

    // enable of the gate that gives clk from REFD
    output logic       clock_enable
);

    //--------------------------------------------------------------------------
    // Constants
    //--------------------------------------------------------------------------
    localparam logic [3:0] S_RESET       = 4'd0;
    localparam logic [3:0] S_BIAS        = 4'd1;
    localparam logic [3:0] S_SEARCH      = 4'd2;
    localparam logic [3:0] S_FLL         = 4'd3;
    localparam logic [3:0] S_ALIGN       = 4'd4;
    localparam logic [3:0] S_INJECT      = 4'd5;
    localparam logic [3:0] S_LOCKED      = 4'd6;
    localparam logic [3:0] S_STANDBY     = 4'd7;
    localparam logic [3:0] S_WAKE        = 4'd8;
    localparam logic [3:0] S_SEARCH_FAIL = 4'd9;
    localparam logic [3:0] S_LEAVE       = 4'd10;

    localparam logic [1:0] T_FLL     = 2'd0;
    localparam logic [1:0] T_SEARCH  = 2'd1;
    localparam logic [1:0] T_STANDBY = 2'd2;
    localparam logic [1:0] T_RESET   = 2'd3;

    localparam logic [1:0] P_SETTLE = 2'd0;
    localparam logic [1:0] P_COUNT  = 2'd1;
    localparam logic [1:0] P_PULSE  = 2'd2;
    localparam logic [1:0] P_DECIDE = 2'd3;

    // cycles of REFD at 50 MHz
    localparam int BIAS_CYCLES    = 50;
    localparam int SETTLE_CYCLES  = 8;
    localparam int SEARCH_CYCLES  = 32;
    localparam int GATE_CYCLES    = 128;
    localparam int PULSE_SETTLE   = 4;
    localparam int INJECT_CYCLES  = 64;
    localparam int WAKE_CYCLES    = 2;
    localparam int WAKE_INJECT    = 64;
    localparam int LEAVE_CYCLES   = 2;
    localparam int PARK_CYCLES    = 4;
    localparam int FLAG_BLANKING  = 3;
    localparam int PULSE_MAX      = 120;
    localparam int RATIO_FIRST    = 8;
    localparam int RATIO_MAX      = 480;
    localparam int PLACE_PULSES   = 48;
    localparam int PLACE_BACKOFF  = 8;
    localparam int GATE_LIMIT     = 16;
    localparam int EDGE_COUNTS    = 1;
    localparam int CHOICE_WEIGHT  = 2;
    localparam int CHOICE_PULSES  = 2;
    localparam int VWIN_READY     = 100;
    localparam int RATIO_BITS     = 9;

    //--------------------------------------------------------------------------
    // Applied configuration
    //--------------------------------------------------------------------------
    logic       enable_q;
    logic [3:0] n_q;
    logic       standby_q;
    logic [5:0] lock_count_q;
    logic [3:0] loss_count_q;
    logic       override_q;
    logic [2:0] override_band_q;

    logic n_written;
    logic restart;
    logic force_search;

    assign n_written    = config_load && (cfg_n != n_q);
    assign restart      = config_load && (cfg_enable != enable_q || cfg_override != override_q
                                          || cfg_band != override_band_q);
    assign force_search = config_load && cfg_force_search;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable_q        <= 1'b0;
            n_q             <= 4'd14;
            standby_q       <= 1'b0;
            lock_count_q    <= 6'd16;
            loss_count_q    <= 4'd4;
            override_q      <= 1'b0;
            override_band_q <= 3'd0;
        end else if (config_load) begin
            enable_q        <= cfg_enable;
            n_q             <= cfg_n;
            standby_q       <= cfg_standby;
            lock_count_q    <= cfg_lock_count;
            loss_count_q    <= cfg_loss_count;
            override_q      <= cfg_override;
            override_band_q <= cfg_band;
        end
    end

    //--------------------------------------------------------------------------
    // Measurements
    //--------------------------------------------------------------------------
    logic              flag;
    logic              clean;
    logic [9:0]        count;
    logic signed [10:0] count_error;
    logic signed [10:0] gate_error;
    logic              gate_vlo;
    logic              gate_vhi;
    logic [9:0]        error_magnitude;
    logic [9:0]        previous_magnitude;
    logic [3:0]        flags_in_window;

    logic [7:0] timer;
    logic [1:0] phase;
    logic [9:0] count_start;
    logic [1:0] bit_index;
    logic signed [10:0] previous_error;
    logic       have_previous;
    logic [6:0] pulse_count;
    logic [6:0] previous_pulses;
    logic [8:0] ratio;
    logic [6:0] place_count;
    logic       pulse_down;
    logic       placing;
    logic       backed_off;
    logic [4:0] gate_count;
    logic       edge_check;
    logic [9:0] above_count;
    logic       band_choice;
    logic [6:0] en_age;
    logic       preset_q;
    logic [5:0] clean_count;
    logic [7:0] flag_history;
    logic       waking;
    logic [6:0] wake_timer;
    logic       n_pending;
    logic [1:0] leave_target;
    logic       idle;

    assign flag               = early | late;
    assign count              = wrap_count - count_start;
    assign count_error        = $signed({1'b0, count}) - 11'sd128;
    assign error_magnitude    = gate_error[10] ? 10'(-gate_error) : gate_error[9:0];
    assign previous_magnitude = previous_error[10] ? 10'(-previous_error) : previous_error[9:0];

    always_comb begin
        flags_in_window = '0;
        for (int i = 0; i < 8; i++)
            flags_in_window = flags_in_window + 4'(flag_history[i]);
    end

    // WRAP monitor. One WRAP is expected a reference cycle. A WRAP edge next
    // to the sampling edge can move one count into the following cycle, so
    // the balance of counts against cycles may drift by one either way. A
    // balance of two is a missing or extra WRAP: the cycle is flagged and
    // the balance pulled back to one. The result is registered, because the
    // Gray decode already fills much of the cycle at the slow corner.
    logic [9:0]        wrap_previous;
    logic [9:0]        wrap_step;
    logic signed [1:0] wrap_balance;
    logic signed [11:0] wrap_sum;
    logic              wrap_watch;
    logic              wrap_slip;

    assign wrap_step  = wrap_count - wrap_previous;
    assign wrap_sum   = 12'(wrap_balance) + $signed({2'b00, wrap_step}) - 12'sd1;
    assign wrap_watch = state == S_LOCKED
                        || (state == S_INJECT && timer >= 8'(FLAG_BLANKING));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wrap_previous <= '0;
            wrap_balance  <= '0;
            wrap_slip     <= 1'b0;
        end else begin
            wrap_previous <= wrap_count;
            if (!wrap_watch) begin
                wrap_balance <= '0;
                wrap_slip    <= 1'b0;
            end else if (wrap_sum >= 12'sd2) begin
                wrap_balance <= 2'sd1;
                wrap_slip    <= 1'b1;
            end else if (wrap_sum <= -12'sd2) begin
                wrap_balance <= -2'sd1;
                wrap_slip    <= 1'b1;
            end else begin
                wrap_balance <= 2'(wrap_sum);
                wrap_slip    <= 1'b0;
            end
        end
    end

    // A flagged cycle, toward loss of lock
    logic flagged;

    assign flagged = flag || vlo || vhi || wrap_slip;
    assign clean   = !flagged;

    // FLL decision at the end of a gate, taken from the error and window flags
    // registered on its last cycle. The band is stepped only on a window flag:
    // near a band's top its gain is low, and an error that fails to shrink
    // there is answered with more pulses, not with another band.
    logic vhi_step;
    logic vlo_step;
    logic window_reset;
    logic step_up;
    logic step_needed;
    logic step_blocked;

    assign vhi_step     = gate_vhi && (gate_error[10] || gate_error == 0);
    assign vlo_step     = gate_vlo && !gate_error[10];
    assign window_reset = (gate_vhi && !vhi_step) || (gate_vlo && !vlo_step);
    assign step_up      = vhi_step;
    assign step_needed  = vhi_step || vlo_step;
    assign step_blocked = override_q || (step_up ? band == 3'd7 : band == 3'd0);

    // Pulses a count, in quarters, from the step that the last train measured
    // (a secant), two before any train. A gate resolves one count only, so the
    // ratio is kept when the train was too short to move the error by two
    // counts and moved it by less, and a step of zero or of the wrong sign
    // is taken as half a count.
    logic signed [11:0] moved;
    logic               measurable;
    logic               use_quotient;
    logic [9:0]         numerator;
    logic [9:0]         stepped_ratio;
    logic [8:0]         held_ratio;

    assign moved         = previous_error[10] ? 12'(gate_error) - 12'(previous_error)
                                              : 12'(previous_error) - 12'(gate_error);
    assign measurable    = moved >= 12'sd2 || 9'({previous_pulses, 1'b0}) >= ratio;
    assign use_quotient  = have_previous && measurable && moved > 0;
    assign numerator     = 10'({previous_pulses, 2'b00}) + 10'(moved[10:1]);
    assign stepped_ratio = 10'({previous_pulses, 3'b000});
    assign held_ratio    = !have_previous || !measurable       ? ratio
                           : stepped_ratio > 10'(RATIO_MAX)     ? 9'(RATIO_MAX)
                           : stepped_ratio < 10'd2              ? 9'd2
                           : 9'(stepped_ratio);

    // Serial ratio and pulse count. The quotient stays below 512 (508 at most,
    // with a divisor of one), so nine restoring steps give it exactly, MSB
    // first. The product is accumulated from the same bits as they come and
    // wraps at 17 bits, the width of the pulse request. A ratio that is not
    // measured is rotated through the quotient register instead.
    logic [9:0]  divisor;
    logic [9:0]  remainder;
    logic [8:0]  ratio_bits;
    logic        by_quotient;
    logic [16:0] product;

    logic [10:0] partial;
    logic        fits;
    logic        ratio_bit;

    assign partial   = {remainder, ratio_bits[8]};
    assign fits      = partial >= {1'b0, divisor};
    assign ratio_bit = by_quotient ? fits : ratio_bits[8];

    logic [8:0]  ratio_next;
    logic [16:0] scaled;
    logic [16:0] pulse_request;
    logic [6:0]  train;

    always_comb begin
        if (ratio_bits > 9'(RATIO_MAX)) begin
            ratio_next = 9'(RATIO_MAX);
            scaled     = 17'(error_magnitude) * 17'(RATIO_MAX);
        end else if (ratio_bits < 9'd2) begin
            ratio_next = 9'd2;
            scaled     = 17'(error_magnitude) * 17'd2;
        end else begin
            ratio_next = ratio_bits;
            scaled     = product;
        end
        pulse_request = (scaled + 17'd2) >> 2;
        if (pulse_request == 0)
            pulse_request = 17'd1;
        train = pulse_request > 17'(PULSE_MAX) ? 7'(PULSE_MAX) : 7'(pulse_request);
    end

    // A gate resolves one count, so an error of one count that changes sign
    // is as close as the FLL comes.
    logic dithering;

    assign dithering = have_previous && error_magnitude == 10'd1 && previous_magnitude == 10'd1
                       && gate_error[10] != previous_error[10];

    logic early_step_up;
    logic early_step_down;

    assign early_step_up   = have_previous && vhi && previous_error[10];
    assign early_step_down = have_previous && vlo && !previous_error[10];

    // Edge check. A gate resolves one count, so after a gate that read one
    // count the target may lie between the ring and the window edge, which
    // a gate taken at the edge tells apart.
    logic edge_watch;
    logic edge_far;
    logic edge_inside;

    assign edge_watch  = phase == P_PULSE || (phase == P_COUNT && timer != 8'(GATE_CYCLES - 1));
    assign edge_far    = previous_magnitude > 10'(EDGE_COUNTS);
    assign edge_inside = edge_check && gate_error == 0;

    // Band choice on the first gate after the SAR. The SAR keeps the band
    // below the target, and its last rejected trial was the band above. A
    // band reaches about twice as many counts down from the preset as up, so
    // the band above is taken when the slow error is more than half of its
    // SAR error, and is placed by two pulses a count of that error.
    logic [11:0] above_error;
    logic        choose_above;
    logic [6:0]  above_pulses;

    assign above_error  = 12'(above_count - 10'(SEARCH_CYCLES)) << 2;
    assign choose_above = band_choice && gate_error[10] && band != 3'd7
                          && 12'(error_magnitude) * 12'(CHOICE_WEIGHT) > above_error;
    assign above_pulses = above_error > 12'(PULSE_MAX / CHOICE_PULSES) ? 7'(PULSE_MAX)
                          : 7'(above_error * 12'(CHOICE_PULSES));

    //--------------------------------------------------------------------------
    // State machine
    //--------------------------------------------------------------------------
    task automatic start_search();
        above_count <= '1;

        state     <= S_SEARCH;
        phase     <= P_SETTLE;
        timer     <= '0;
        bit_index <= 2'd2;
        band      <= 3'b100;
    endtask

    task automatic start_fll(input logic with_preset, input logic fresh);
        state         <= S_FLL;
        phase         <= P_SETTLE;
        timer         <= '0;
        preset_q      <= with_preset;
        have_previous <= 1'b0;
        ratio         <= 9'(RATIO_FIRST);
        pulse_count   <= '0;
        placing       <= 1'b0;
        edge_check    <= 1'b0;
        band_choice   <= with_preset && fresh && !override_q;
        if (fresh)
            gate_count <= '0;
    endtask

    // A stepped band is preset, then pulsed toward the window edge it was
    // entered from, because the target lies between the preset and that edge.
    // Each count of the last error, which lay beyond the old band, takes four
    // pulses off the burst (about one count of the new band).
    task automatic step_band(input logic up, input logic [9:0] beyond);
        band        <= up ? band + 1'b1 : band - 1'b1;
        start_fll(1'b1, 1'b0);
        placing     <= 1'b1;
        backed_off  <= 1'b0;
        pulse_down  <= up;
        place_count <= (12'(beyond) << 2) >= 12'(PLACE_PULSES) ? 7'd0
                       : 7'(PLACE_PULSES) - 7'(beyond << 2);
    endtask

    // A window comparator stuck at one level would preset and step the band
    // without end, so the gates of one search are limited.
    task automatic start_gate();
        if (gate_count == 5'(GATE_LIMIT)) begin
            state <= S_SEARCH_FAIL;
        end else begin
            phase       <= P_COUNT;
            timer       <= '0;
            count_start <= wrap_count;
            gate_count  <= gate_count + 1'b1;
        end
    endtask

    task automatic start_align();
        state <= S_ALIGN;
        timer <= '0;
    endtask

    // Every exit from LOCKED lowers LOCK and OUTEN first and keeps the ring
    // running and injected for LEAVE_CYCLES, because outbuf takes OUTEN into
    // its latch only while CKO is low.
    task automatic start_leave(input logic [1:0] target);
        state        <= S_LEAVE;
        timer        <= '0;
        leave_target <= target;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= S_RESET;
            timer           <= '0;
            phase           <= P_SETTLE;
            count_start     <= '0;
            bit_index       <= 2'd2;
            band            <= 3'd0;
            previous_error  <= '0;
            gate_error      <= '0;
            gate_vlo        <= 1'b0;
            gate_vhi        <= 1'b0;
            have_previous   <= 1'b0;
            divisor         <= '0;
            remainder       <= '0;
            ratio_bits      <= '0;
            by_quotient     <= 1'b0;
            product         <= '0;
            pulse_count     <= '0;
            previous_pulses <= '0;
            ratio           <= 9'(RATIO_FIRST);
            place_count     <= '0;
            pulse_down      <= 1'b0;
            placing         <= 1'b0;
            backed_off      <= 1'b0;
            gate_count      <= '0;
            edge_check      <= 1'b0;
            above_count     <= '1;
            band_choice     <= 1'b0;
            en_age          <= '0;
            preset_q        <= 1'b0;
            clean_count     <= '0;
            flag_history    <= '0;
            waking          <= 1'b0;
            wake_timer      <= '0;
            n_pending       <= 1'b0;
            leave_target    <= T_FLL;
            idle            <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (waking && wake_timer != 7'h7f)
                wake_timer <= wake_timer + 1'b1;
            if (!enable_q)
                en_age <= '0;
            else if (en_age != 7'h7f)
                en_age <= en_age + 1'b1;

            // Nothing changes in a parked state until a register write
            // arrives, so the clock is stopped there once the outputs have
            // taken the state.
            idle <= !config_load && (state == S_SEARCH_FAIL || (state == S_STANDBY && standby_q));

            if (state == S_LEAVE) begin
                if (!enable_q || restart || n_written)
                    leave_target <= T_RESET;
                else if (force_search && leave_target != T_RESET)
                    leave_target <= T_SEARCH;

                if (timer == 8'(LEAVE_CYCLES - 1)) begin
                    case (leave_target)
                        T_RESET: begin
                            state     <= S_RESET;
                            timer     <= '0;
                            waking    <= 1'b0;
                            n_pending <= 1'b0;
                        end
                        T_SEARCH: begin
                            waking <= 1'b0;
                            start_search();
                        end
                        T_STANDBY: begin
                            state <= S_STANDBY;
                            timer <= '0;
                        end
                        default:
                            start_fll(1'b0, 1'b1);
                    endcase
                end
            end else if (state == S_LOCKED && (!enable_q || restart || n_written)) begin
                start_leave(T_RESET);
            end else if (state == S_LOCKED && force_search) begin
                start_leave(T_SEARCH);
            end else if (!enable_q || (restart && state != S_RESET)) begin
                state     <= S_RESET;
                timer     <= '0;
                waking    <= 1'b0;
                n_pending <= 1'b0;
            end else if (n_written && state == S_STANDBY) begin
                n_pending <= 1'b1;
            end else if (n_written && state != S_RESET) begin
                state  <= S_RESET;
                timer  <= '0;
                waking <= 1'b0;
            end else if (force_search && state != S_RESET) begin
                waking <= 1'b0;
                start_search();
            end else begin
                case (state)

                    S_RESET: begin
                        band <= 3'd0;
                        if (timer >= 8'd2) begin
                            state <= S_BIAS;
                            timer <= '0;
                            band  <= 3'b100;
                        end
                    end

                    S_BIAS: begin
                        if (timer == 8'(BIAS_CYCLES - 1))
                            start_search();
                    end

                    // SAR band search at the preset point
                    S_SEARCH: begin
                        if (override_q) begin
                            band <= override_band_q;
                            start_fll(1'b1, 1'b1);
                        end else if (phase == P_SETTLE) begin
                            if (timer == 8'(SETTLE_CYCLES - 1)) begin
                                phase       <= P_COUNT;
                                timer       <= '0;
                                count_start <= wrap_count;
                            end
                        end else if (timer == 8'(SEARCH_CYCLES - 1)) begin
                            if (count > 10'(SEARCH_CYCLES))
                                band[bit_index] <= 1'b0;
                            if (bit_index == 2'd0) begin
                                start_fll(1'b1, 1'b1);
                            end else begin
                                bit_index            <= bit_index - 1'b1;
                                band[bit_index - 1'b1] <= 1'b1;
                                phase                <= P_SETTLE;
                                timer                <= '0;
                            end
                        end
                        if (phase == P_COUNT && timer == 8'(SEARCH_CYCLES - 1)
                            && count > 10'(SEARCH_CYCLES))
                            above_count <= count;
                    end

                    // frequency loop
                    S_FLL: begin
                        if (pulse_count != 0)
                            pulse_count <= pulse_count - 1'b1;

                        case (phase)
                            // VLO and VHI must be valid before the first gate
                            P_SETTLE: begin
                                if (timer >= 8'(SETTLE_CYCLES - 1) && en_age >= 7'(VWIN_READY)) begin
                                    preset_q <= 1'b0;
                                    timer    <= '0;
                                    if (placing) begin
                                        phase       <= P_PULSE;
                                        pulse_count <= place_count;
                                    end else begin
                                        start_gate();
                                    end
                                end
                            end

                            P_COUNT: begin
                                // The WRAP decode and the decision do not fit one
                                // cycle at the slow corner, so the error is
                                // registered first.
                                if (timer == 8'(GATE_CYCLES - 1)) begin
                                    phase      <= P_DECIDE;
                                    timer      <= '0;
                                    gate_error <= count_error;
                                    gate_vlo   <= vlo;
                                    gate_vhi   <= vhi;
                                end
                            end

                            // decision, ratio bits, train
                            P_DECIDE: begin
                                if (timer == 8'd0) begin
                                    edge_check  <= 1'b0;
                                    band_choice <= 1'b0;
                                    if (step_needed && !edge_inside) begin
                                        if (step_blocked)
                                            state <= S_SEARCH_FAIL;
                                        else
                                            step_band(step_up, error_magnitude);
                                    end else if (choose_above) begin
                                        step_band(1'b1, '0);
                                        place_count <= above_pulses;
                                    end else if (window_reset && !edge_check) begin
                                        start_fll(1'b1, 1'b0);
                                    end else if (gate_error == 0 || dithering) begin
                                        start_align();
                                    end else begin
                                        previous_error <= gate_error;
                                        have_previous  <= 1'b1;
                                        pulse_down     <= !gate_error[10];
                                        divisor        <= moved[9:0];
                                        remainder      <= 10'(numerator[9]);
                                        ratio_bits     <= use_quotient ? numerator[8:0]
                                                                       : held_ratio;
                                        by_quotient    <= use_quotient;
                                        product        <= '0;
                                    end
                                end else if (timer <= 8'(RATIO_BITS)) begin
                                    ratio_bits <= {ratio_bits[7:0], ratio_bit};
                                    remainder  <= fits ? 10'(partial - 11'(divisor)) : partial[9:0];
                                    product    <= (product << 1)
                                                  + (ratio_bit ? 17'(error_magnitude) : 17'd0);
                                end else begin
                                    phase           <= P_PULSE;
                                    timer           <= '0;
                                    ratio           <= ratio_next;
                                    pulse_count     <= train;
                                    previous_pulses <= train;
                                end
                            end

                            default: begin
                                if (pulse_count != 0) begin
                                    timer <= '0;
                                end else if (timer == 8'(PULSE_SETTLE - 1)) begin
                                    placing <= 1'b0;
                                    start_gate();
                                end
                            end
                        endcase

                        // The placing burst stops at the window edge and backs
                        // off, so that the gate does not start on a flag that
                        // disagrees with its error.
                        if (phase == P_PULSE && placing && !backed_off
                            && (pulse_down ? vlo : vhi)) begin
                            backed_off  <= 1'b1;
                            pulse_down  <= !pulse_down;
                            pulse_count <= 7'(PLACE_BACKOFF);
                        end

                        // A window flag that agrees with the last error steps the
                        // band at once, without waiting for the gate to end,
                        // unless that error was one count. The train is then cut
                        // and the next gate, taken at the edge, decides: a slow
                        // ring there steps the band, zero error aligns and a fast
                        // ring is pulsed back without a preset.
                        if (edge_watch && (early_step_up || early_step_down) && !edge_check) begin
                            if (edge_far) begin
                                if (override_q || (early_step_up ? band == 3'd7 : band == 3'd0))
                                    state <= S_SEARCH_FAIL;
                                else
                                    step_band(early_step_up, previous_magnitude);
                            end else begin
                                edge_check <= 1'b1;
                                if (phase == P_PULSE && pulse_count != 0) begin
                                    pulse_count     <= '0;
                                    previous_pulses <= previous_pulses - pulse_count + 1'b1;
                                end
                            end
                        end
                    end

                    // aligned start, released on the falling edges below
                    S_ALIGN: begin
                        if (timer == 8'(PARK_CYCLES + 1)) begin
                            state        <= S_INJECT;
                            timer        <= '0;
                            clean_count  <= '0;
                        end
                    end

                    // A clean cycle needs VLO and VHI clear as well, so that a
                    // ring aligned at the window edge whose target lies just
                    // beyond it never declares lock with VCTRL pinned.
                    S_INJECT: begin
                        if (timer >= 8'(FLAG_BLANKING)) begin
                            if (!clean)
                                clean_count <= '0;
                            else
                                clean_count <= clean_count + 1'b1;
                        end

                        if (timer >= 8'(FLAG_BLANKING) && clean
                            && clean_count + 1'b1 >= lock_count_q) begin
                            state        <= S_LOCKED;
                            flag_history <= '0;
                            waking       <= 1'b0;
                        end else if (waking && wake_timer >= 7'(WAKE_INJECT - 1)) begin
                            waking <= 1'b0;
                            start_search();
                        end else if (timer == 8'(INJECT_CYCLES - 1)) begin
                            start_fll(1'b0, 1'b0);
                        end
                    end

                    S_LOCKED: begin
                        flag_history <= {flag_history[6:0], flagged};
                        if (flags_in_window + 4'(flagged) >= loss_count_q)
                            start_leave(T_FLL);
                        else if (standby_q)
                            start_leave(T_STANDBY);
                    end

                    S_STANDBY: begin
                        if (!standby_q) begin
                            if (n_pending) begin
                                state     <= S_RESET;
                                timer     <= '0;
                                n_pending <= 1'b0;
                            end else begin
                                state      <= S_WAKE;
                                timer      <= '0;
                                waking     <= 1'b1;
                                wake_timer <= '0;
                            end
                        end
                    end

                    // The band pins return at the first edge of WAKE, and the
                    // line's bias settles through its filter before ALIGN.
                    S_WAKE: begin
                        if (timer == 8'(WAKE_CYCLES - 1))
                            start_align();
                    end

                    S_SEARCH_FAIL: ;

                    default: begin
                        state <= S_RESET;
                        timer <= '0;
                    end
                endcase
            end
        end
    end

    //--------------------------------------------------------------------------
    // Output decode
    //--------------------------------------------------------------------------
    logic en_d, ringen_d, cntrstn_d, pdrstn_d, injen_d, acqup_d, acqdn_d;
    logic pumpen_d, preset_d, hold_d, outen_d, lock_d;
    logic [2:0] band_d;
    logic parked;

    // A standby request in SEARCH_FAIL parks the core as STANDBY does
    assign parked = state == S_STANDBY || (state == S_SEARCH_FAIL && standby_q);

    always_comb begin
        en_d      = enable_q || state == S_LEAVE;
        ringen_d  = 1'b0;
        cntrstn_d = 1'b0;
        pdrstn_d  = 1'b0;
        injen_d   = 1'b0;
        acqup_d   = 1'b0;
        acqdn_d   = 1'b0;
        pumpen_d  = 1'b0;
        preset_d  = 1'b0;
        hold_d    = 1'b0;
        outen_d   = 1'b0;
        lock_d    = 1'b0;

        // The band pins are low while parked, which leaves the line's bias
        // with its base leg only. The band register keeps the code.
        band_d    = parked ? 3'd0 : band;

        case (state)
            S_BIAS, S_SEARCH: begin
                ringen_d  = 1'b1;
                cntrstn_d = 1'b1;
                preset_d  = 1'b1;
            end

            S_SEARCH_FAIL: begin
                ringen_d  = !standby_q;
                cntrstn_d = !standby_q;
                injen_d   = standby_q;
                hold_d    = standby_q;
            end

            // pd charges its arming nodes from PDRSTN, so the detector must be
            // out of reset for an acquisition request to reach the pump
            S_FLL: begin
                ringen_d  = 1'b1;
                cntrstn_d = 1'b1;
                pdrstn_d  = 1'b1;
                pumpen_d  = 1'b1;
                preset_d  = preset_q;
                acqup_d   = phase == P_PULSE && pulse_count != 0 && !pulse_down;
                acqdn_d   = phase == P_PULSE && pulse_count != 0 && pulse_down;
            end

            S_ALIGN: begin
                injen_d   = 1'b1;
                pumpen_d  = 1'b1;
                ringen_d  = timer >= 8'(PARK_CYCLES);
                cntrstn_d = timer >= 8'(PARK_CYCLES);
                pdrstn_d  = timer >= 8'(PARK_CYCLES + 1);
            end

            S_INJECT, S_LOCKED, S_LEAVE: begin
                ringen_d  = 1'b1;
                cntrstn_d = 1'b1;
                pdrstn_d  = 1'b1;
                injen_d   = 1'b1;
                pumpen_d  = 1'b1;
                outen_d   = state == S_LOCKED;
                lock_d    = state == S_LOCKED;
            end

            S_STANDBY: begin
                injen_d = 1'b1;
                hold_d  = 1'b1;
            end

            S_WAKE: begin
                injen_d  = 1'b1;
                pumpen_d = 1'b1;
            end

            default: ;
        endcase
    end

    // Ring, counter and detector releases change on the falling edge of REFD,
    // so the next rising edge of REF restarts the ring through the mux. The
    // acquisition requests change there too, because pd fires at once when
    // one rises while REF is high, which would add a pulse to the count.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ringen  <= 1'b0;
            cntrstn <= 1'b0;
            pdrstn  <= 1'b0;
            acqup   <= 1'b0;
            acqdn   <= 1'b0;
        end else begin
            ringen  <= ringen_d;
            cntrstn <= cntrstn_d;
            pdrstn  <= pdrstn_d;
            acqup   <= acqup_d;
            acqdn   <= acqdn_d;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            injen     <= 1'b0;
            pumpen    <= 1'b0;
            preset    <= 1'b0;
            hold      <= 1'b0;
            outen     <= 1'b0;
            lock      <= 1'b0;
            band_code <= 3'd0;
        end else begin
            en        <= en_d;
            injen     <= injen_d;
            pumpen    <= pumpen_d;
            preset    <= preset_d;
            hold      <= hold_d;
            outen     <= outen_d;
            lock      <= lock_d;
            band_code <= band_d;
        end
    end

    // Start code of the select counter, changed only while its reset is held
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_code <= 4'b1100;
        end else if (state == S_RESET && !cntrstn) begin
            case (n_q)
                4'd7:    n_code <= 4'b0110;
                4'd8:    n_code <= 4'b0011;
                4'd9:    n_code <= 4'b1001;
                4'd10:   n_code <= 4'b0100;
                4'd11:   n_code <= 4'b0010;
                4'd12:   n_code <= 4'b0001;
                4'd13:   n_code <= 4'b1000;
                default: n_code <= 4'b1100;
            endcase
        end
    end

    assign search_fail = state == S_SEARCH_FAIL;

    assign clock_enable = !idle || config_load;

endmodule
