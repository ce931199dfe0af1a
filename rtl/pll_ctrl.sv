module pll_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,
    output logic        en,
    output logic        fast,
    output logic        cal,
    output logic        p0,
    output logic        p1,
    output logic        pump_en,
    output logic [2:0]  band,
    output logic [4:0]  div,
    output logic [4:0]  trim,
    output logic        locked,
    output logic        fault,
    input  logic        duty_compare,
    output logic        duty_enable,
    output logic        duty_swap,
    output logic [6:0]  duty_code
);

    localparam logic [3:0] ADDRESS_CTRL = 4'd0;
    localparam logic [3:0] ADDRESS_DIV = 4'd1;
    localparam logic [3:0] ADDRESS_BAND = 4'd2;
    localparam logic [3:0] ADDRESS_STATUS = 4'd3;
    localparam logic [3:0] ADDRESS_MON_LO = 4'd4;
    localparam logic [3:0] ADDRESS_MON_HI = 4'd5;
    localparam logic [3:0] ADDRESS_MON_COUNT = 4'd6;
    localparam logic [3:0] ADDRESS_DUTY_LO = 4'd7;
    localparam logic [3:0] ADDRESS_DUTY_HI = 4'd8;
    localparam logic [3:0] ADDRESS_DUTY = 4'd9;
    localparam logic [3:0] ADDRESS_ICP = 4'd10;

    localparam logic [7:0] TARGET = 8'd64;
    localparam logic [7:0] TARGET_LOW = 8'd63;
    localparam logic [7:0] TARGET_HIGH = 8'd65;
    localparam logic [7:0] BAND_STEP = 8'd16;
    localparam logic [7:0] BIAS_CYCLES = 8'd64;
    localparam logic [7:0] SEARCH_WAIT = 8'd16;
    localparam logic [7:0] LAST_WINDOW_CYCLE = 8'd63;
    localparam logic [7:0] LAST_WAIT_CYCLE = 8'd255;
    localparam logic [10:0] LAST_MONITOR_CYCLE = 11'd1023;

    // pump trim T, with I_CP = 40 uA T / 32, and its code T - 16 on the trim pins
    localparam logic [5:0] TRIM_BASE = 6'd16;
    localparam logic [5:0] TRIM_TOP = 6'd47;
    localparam logic [5:0] TRIM_RESET = 6'd32;
    localparam logic [4:0] TRIM_RESET_CODE = 5'd16;

    // TRIM lasts TRIM_CYCLES. The divider loads in its first cycle and finds one quotient bit a cycle, and the pins
    // move on the edge that ends cycle TRIM_APPLY, so the pump settles for TRIM_CYCLES - TRIM_APPLY - 1 cycles of TRIM
    // and the cycle of CLOSE (225 ns in all) before PUMP_EN rises.
    localparam logic [7:0] TRIM_CYCLES = 8'd16;
    localparam logic [7:0] TRIM_LAST_STEP = 8'd6;
    localparam logic [7:0] TRIM_APPLY = 8'd7;

    // the stall flag and the sequencer add two cycles, so FAULT_NOFB is out 256 cycles after the handshake starts
    localparam logic [7:0] LAST_HANDSHAKE_CYCLE = 8'd254;

    // the monitor's handshake takes three FB edges and three REF edges, so it outlasts 64 cycles only with FB below
    // about 1/20 of REF (50 counts a window), far under any range in use. Such an FB is taken as stopped.
    localparam logic [10:0] LAST_MONITOR_HANDSHAKE = 11'd63;

    // duty monitor waits. A half-scale step of the duty block's tap settles to a quarter step in 303 ns at
    // ss and -40 C, within the 13.5 cycles before its decision. duty_timer holds up to 1023 cycles.
    localparam logic [9:0] DUTY_START = 10'd16;
    localparam logic [9:0] DUTY_SETTLE = 10'd14;

    // the pad's mean voltage, which the duty block averages, lies 0.41 to 0.57 % of the period below its
    // duty at the vdd/2 crossings, as the driver's rising edge ends in a longer tail than its falling one,
    // so the reading gains one 1/256 step besides the one that centres the two codes' floors
    localparam logic [8:0] DUTY_EDGE = 9'd1;

    // a bit is decided DUTY_SETTLE + 2 cycles after its trial code, because OUT passes duty_compare_meta and
    // duty_compare_sync first. The decision is then the one whose evaluation began at the REF fall
    // DUTY_SETTLE - 1/2 cycles after the code, and never an earlier one.
    localparam logic [9:0] LAST_DUTY_WAIT = DUTY_START - 10'd1;
    localparam logic [9:0] LAST_DUTY_BIT_CYCLE = DUTY_SETTLE + 10'd1;

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        BIAS    = 4'd1,
        PRESET  = 4'd2,
        SEARCH  = 4'd3,
        REACH   = 4'd4,
        CLOSE   = 4'd5,
        LOCKING = 4'd6,
        LOCKED  = 4'd7,
        FAULT   = 4'd8,
        TRIM    = 4'd9
    } state_t;

    typedef enum logic [1:0] {
        WINDOW_IDLE  = 2'd0,
        WINDOW_ARM   = 2'd1,
        WINDOW_OPEN  = 2'd2,
        WINDOW_CLOSE = 2'd3
    } window_t;

    typedef enum logic [1:0] {
        MONITOR_IDLE  = 2'd0,
        MONITOR_ARM   = 2'd1,
        MONITOR_OPEN  = 2'd2,
        MONITOR_CLOSE = 2'd3
    } monitor_t;

    typedef enum logic [1:0] {
        DUTY_IDLE    = 2'd0,
        DUTY_WAIT    = 2'd1,
        DUTY_CONVERT = 2'd2
    } duty_t;

    // registers
    logic       enable, start, manual;
    logic [4:0] divide;
    logic [2:0] band_set;
    logic       error;
    logic [15:0] monitor_low, monitor_high;
    logic [6:0]  duty_low, duty_high;
    logic        manual_trim_enable;
    logic [5:0]  manual_trim;

    // sequencer
    state_t     state, state_next;
    logic [7:0] timer, timer_next;
    logic [1:0] step, step_next;
    logic       measuring, measuring_next;
    logic [2:0] code, code_next;
    logic [7:0] slow_count, slow_count_next;
    logic       slow_valid, slow_valid_next;
    logic [2:0] band_next;
    logic [2:0] band_found, band_found_next;
    logic [1:0] preset_next;
    logic       reach_high, reach_high_next;
    logic [1:0] good, good_next;
    logic [1:0] bad, bad_next;
    logic       lost, lost_next;
    logic       fault_noband, fault_noband_next;
    logic       fault_nofb, fault_nofb_next;
    logic       fault_nolock, fault_nolock_next;
    logic [1:0] attempts, attempts_next;
    logic       measure_start, measure_start_next;
    logic       measure_abort, measure_abort_next;
    logic [7:0] trim_count, trim_count_next;

    // pump trim divider
    logic [12:0] trim_remainder;
    logic [13:0] trim_divisor;
    logic [5:0]  trim_quotient;
    logic        trim_step;
    logic [5:0]  trim_computed, trim_value, trim_offset, trim_in_use;
    logic [4:0]  trim_code;

    // window and count handshake
    window_t    window;
    logic [7:0] window_timer;
    logic       window_request;
    logic       ack_seen;
    logic       ack_meta, ack_sync;
    logic       measure_done, measure_stall;
    logic [7:0] measure_count;

    // frequency monitor
    monitor_t    monitor;
    logic        monitor_start, monitor_stop, monitor_read;
    logic [10:0] monitor_timer;
    logic        monitor_request;
    logic        monitor_ack_seen;
    logic        monitor_ack_meta, monitor_ack_sync;
    logic [15:0] monitor_count;
    logic        monitor_flag;

    // duty monitor
    duty_t       duty;
    logic        duty_run;
    logic [9:0]  duty_timer;
    logic [6:0]  duty_trial;
    logic [6:0]  duty_first;
    logic [7:0]  duty_reading;
    logic        duty_flag;
    logic        duty_compare_meta, duty_compare_sync;
    logic        duty_above;
    logic [6:0]  duty_kept;
    logic [7:0]  duty_sum;
    logic [8:0]  duty_total;

    // fb domain
    logic       fb_reset_meta, fb_reset_n;
    logic       request_meta, request_sync;
    logic       fb_open;
    logic [7:0] fb_count;
    logic        monitor_request_meta, monitor_request_sync;
    logic        monitor_open;
    logic [15:0] monitor_fb_count;

    // reset, released on REF and on FB by their own synchronisers
    logic reset_meta, reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    // register port
    logic write_ctrl, write_div, write_band, write_status, write_low, write_high;
    logic write_duty_low, write_duty_high, write_icp;
    logic div_valid, div_accepted, clear_lost, clear_flag, clear_duty_flag;
    logic low_refused, high_refused, duty_low_refused, duty_high_refused, icp_refused;

    assign write_ctrl = write && address == ADDRESS_CTRL;
    assign write_div = write && address == ADDRESS_DIV;
    assign write_band = write && address == ADDRESS_BAND;
    assign write_status = write && address == ADDRESS_STATUS;
    assign write_low = write && address == ADDRESS_MON_LO;
    assign write_high = write && address == ADDRESS_MON_HI;
    assign write_duty_low = write && address == ADDRESS_DUTY_LO;
    assign write_duty_high = write && address == ADDRESS_DUTY_HI;
    assign write_icp = write && address == ADDRESS_ICP;
    assign div_valid = write_data >= 16'd14 && write_data <= 16'd18;
    assign div_accepted = write_div && div_valid;
    assign clear_lost = write_status && write_data[5];
    assign clear_flag = write_status && write_data[9];
    assign clear_duty_flag = write_status && write_data[11];
    assign low_refused = write_low && write_data > monitor_high;
    assign high_refused = write_high && write_data < monitor_low;
    assign duty_low_refused = write_duty_low && write_data > {9'd0, duty_high};
    assign duty_high_refused = write_duty_high && (write_data < {9'd0, duty_low} || write_data > 16'd127);
    assign icp_refused = write_icp && (write_data[13:8] < TRIM_BASE || write_data[13:8] > TRIM_TOP);

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            start <= 1'b0;
            manual <= 1'b0;
            divide <= 5'd18;
            band_set <= 3'd0;
            error <= 1'b0;
            monitor_low <= 16'h0000;
            monitor_high <= 16'hFFFF;
            duty_low <= 7'd0;
            duty_high <= 7'd127;
            duty_enable <= 1'b0;
            manual_trim_enable <= 1'b0;
            manual_trim <= TRIM_RESET;
        end else begin
            if (write_ctrl) begin
                enable <= write_data[0];
                manual <= write_data[2];
                duty_enable <= write_data[3];
            end

            // start is a command, dropped once the sequence leaves OFF
            if (write_ctrl)
                start <= write_data[1];
            else if (state != OFF)
                start <= 1'b0;

            if (div_accepted)
                divide <= write_data[4:0];

            if (write_band)
                band_set <= write_data[2:0];

            if (write_low && !low_refused)
                monitor_low <= write_data;

            if (write_high && !high_refused)
                monitor_high <= write_data;

            if (write_duty_low && !duty_low_refused)
                duty_low <= write_data[6:0];

            if (write_duty_high && !duty_high_refused)
                duty_high <= write_data[6:0];

            // both ICP fields wait for the next TRIM, so a write never moves the pins
            if (write_icp && !icp_refused) begin
                manual_trim_enable <= write_data[15];
                manual_trim <= write_data[13:8];
            end

            if ((write_div && !div_valid) || low_refused || high_refused || duty_low_refused || duty_high_refused
                || icp_refused)
                error <= 1'b1;
            else if (write_status && write_data[8])
                error <= 1'b0;
        end
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n)
            read_data <= 16'd0;
        else
            case (address)
                ADDRESS_CTRL:      read_data <= {12'd0, duty_enable, manual, start, enable};
                ADDRESS_DIV:       read_data <= {11'd0, divide};
                ADDRESS_BAND:      read_data <= {9'd0, band_found, 1'b0, band_set};
                ADDRESS_STATUS:    read_data <= {4'd0, duty_flag, fault_nolock, monitor_flag, error, fault_nofb,
                                                 fault_noband, lost, locked, state};
                ADDRESS_MON_LO:    read_data <= monitor_low;
                ADDRESS_MON_HI:    read_data <= monitor_high;
                ADDRESS_MON_COUNT: read_data <= monitor_count;
                ADDRESS_DUTY_LO:   read_data <= {9'd0, duty_low};
                ADDRESS_DUTY_HI:   read_data <= {9'd0, duty_high};
                ADDRESS_DUTY:      read_data <= {8'd0, duty_reading};
                ADDRESS_ICP:       read_data <= {manual_trim_enable, 1'b0, manual_trim, 2'b00, trim_in_use};
                default:           read_data <= 16'd0;
            endcase
    end

    // fb edge counter
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_reset_meta <= 1'b0;
            fb_reset_n <= 1'b0;
        end else begin
            fb_reset_meta <= 1'b1;
            fb_reset_n <= fb_reset_meta;
        end
    end

    always_ff @(posedge fb or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            request_meta <= 1'b0;
            request_sync <= 1'b0;
            fb_open <= 1'b0;
            fb_count <= 8'd0;
        end else begin
            request_meta <= window_request;
            request_sync <= request_meta;
            fb_open <= request_sync;
            if (request_sync && !fb_open)
                fb_count <= 8'd1;
            else if (request_sync && fb_count != 8'd255)
                fb_count <= fb_count + 8'd1;
        end
    end

    // window in the ref domain; fb_count is read only after fb_open is seen low again, so it is held
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            ack_meta <= fb_open;
            ack_sync <= ack_meta;
        end
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            window <= WINDOW_IDLE;
            window_timer <= 8'd0;
            window_request <= 1'b0;
            ack_seen <= 1'b0;
            measure_done <= 1'b0;
            measure_stall <= 1'b0;
            measure_count <= 8'd0;
        end else begin
            measure_done <= 1'b0;
            measure_stall <= 1'b0;

            if (measure_abort) begin
                window <= WINDOW_IDLE;
                window_request <= 1'b0;
            end else
                case (window)
                    WINDOW_IDLE:
                        if (measure_start) begin
                            window <= WINDOW_ARM;
                            window_timer <= 8'd0;
                        end

                    WINDOW_ARM:
                        if (!ack_sync) begin
                            window <= WINDOW_OPEN;
                            window_request <= 1'b1;
                            window_timer <= 8'd0;
                            ack_seen <= 1'b0;
                        end else if (window_timer == LAST_HANDSHAKE_CYCLE) begin
                            window <= WINDOW_IDLE;
                            measure_stall <= 1'b1;
                        end else
                            window_timer <= window_timer + 8'd1;

                    WINDOW_OPEN: begin
                        if (ack_sync)
                            ack_seen <= 1'b1;
                        if (window_timer == LAST_WINDOW_CYCLE) begin
                            window <= WINDOW_CLOSE;
                            window_request <= 1'b0;
                            window_timer <= 8'd0;
                        end else
                            window_timer <= window_timer + 8'd1;
                    end

                    WINDOW_CLOSE: begin
                        if (ack_sync)
                            ack_seen <= 1'b1;
                        if (ack_seen && !ack_sync) begin
                            window <= WINDOW_IDLE;
                            measure_count <= fb_count;
                            measure_done <= 1'b1;
                        end else if (window_timer == LAST_HANDSHAKE_CYCLE) begin
                            window <= WINDOW_IDLE;
                            measure_stall <= 1'b1;
                        end else
                            window_timer <= window_timer + 8'd1;
                    end
                endcase
        end
    end

    // monitor fb edge counter, with its own handshake beside the band search's
    always_ff @(posedge fb or negedge fb_reset_n) begin
        if (!fb_reset_n) begin
            monitor_request_meta <= 1'b0;
            monitor_request_sync <= 1'b0;
            monitor_open <= 1'b0;
            monitor_fb_count <= 16'd0;
        end else begin
            monitor_request_meta <= monitor_request;
            monitor_request_sync <= monitor_request_meta;
            monitor_open <= monitor_request_sync;
            if (monitor_request_sync && !monitor_open)
                monitor_fb_count <= 16'd1;
            else if (monitor_request_sync && monitor_fb_count != 16'hFFFF)
                monitor_fb_count <= monitor_fb_count + 16'd1;
        end
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            monitor_ack_meta <= 1'b0;
            monitor_ack_sync <= 1'b0;
        end else begin
            monitor_ack_meta <= monitor_open;
            monitor_ack_sync <= monitor_ack_meta;
        end
    end

    // monitor windows, back to back from CLOSE on in every state until a DIV write, ENABLE low or reset
    assign monitor_start = state == CLOSE || state == LOCKING || state == LOCKED || state == FAULT;
    assign monitor_stop = !enable || div_accepted;
    assign monitor_read = monitor == MONITOR_CLOSE && monitor_ack_seen && !monitor_ack_sync;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            monitor <= MONITOR_IDLE;
            monitor_timer <= 11'd0;
            monitor_request <= 1'b0;
            monitor_ack_seen <= 1'b0;
            monitor_count <= 16'd0;
            monitor_flag <= 1'b0;
        end else begin
            if (clear_flag)
                monitor_flag <= 1'b0;

            if (monitor_ack_sync)
                monitor_ack_seen <= 1'b1;

            if (monitor_stop) begin
                monitor <= MONITOR_IDLE;
                monitor_request <= 1'b0;
            end else
                case (monitor)
                    MONITOR_IDLE:
                        if (monitor_start) begin
                            monitor <= MONITOR_ARM;
                            monitor_timer <= 11'd0;
                        end

                    // the acknowledge must be low first, so a new window never goes on with a dropped window's count
                    MONITOR_ARM:
                        if (!monitor_ack_sync) begin
                            monitor <= MONITOR_OPEN;
                            monitor_request <= 1'b1;
                            monitor_timer <= 11'd0;
                            monitor_ack_seen <= 1'b0;
                        end else if (monitor_timer == LAST_MONITOR_HANDSHAKE) begin
                            monitor_timer <= 11'd0;
                            monitor_count <= 16'd0;
                            monitor_flag <= 1'b1;
                        end else
                            monitor_timer <= monitor_timer + 11'd1;

                    MONITOR_OPEN:
                        if (monitor_timer == LAST_MONITOR_CYCLE) begin
                            monitor <= MONITOR_CLOSE;
                            monitor_request <= 1'b0;
                            monitor_timer <= 11'd0;
                        end else
                            monitor_timer <= monitor_timer + 11'd1;

                    MONITOR_CLOSE:
                        if (monitor_read) begin
                            monitor <= MONITOR_ARM;
                            monitor_timer <= 11'd0;
                            monitor_count <= monitor_fb_count;
                            if (monitor_fb_count < monitor_low || monitor_fb_count > monitor_high)
                                monitor_flag <= 1'b1;
                        end else if (monitor_timer == LAST_MONITOR_HANDSHAKE) begin
                            monitor <= MONITOR_ARM;
                            monitor_timer <= 11'd0;
                            monitor_count <= 16'd0;
                            monitor_flag <= 1'b1;
                        end else
                            monitor_timer <= monitor_timer + 11'd1;
                endcase
        end
    end

    // duty monitor
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            duty_compare_meta <= 1'b0;
            duty_compare_sync <= 1'b0;
        end else begin
            duty_compare_meta <= duty_compare;
            duty_compare_sync <= duty_compare_meta;
        end
    end

    // conversions follow DUTY_EN as written, so duty_code and duty_swap drop on the same edge as duty_enable
    assign duty_run = write_ctrl ? write_data[3] : duty_enable;
    assign duty_above = duty_compare_sync ^ duty_swap;
    assign duty_kept = duty_above ? duty_code : duty_code & ~duty_trial;
    assign duty_total = {2'b0, duty_first} + {2'b0, duty_kept} + 9'd1 + DUTY_EDGE;
    assign duty_sum = duty_total[8] ? 8'hff : duty_total[7:0];

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            duty <= DUTY_IDLE;
            duty_timer <= 10'd0;
            duty_trial <= 7'd0;
            duty_code <= 7'd0;
            duty_swap <= 1'b0;
            duty_first <= 7'd0;
            duty_reading <= 8'd0;
            duty_flag <= 1'b0;
        end else begin
            if (clear_duty_flag)
                duty_flag <= 1'b0;

            if (!duty_run) begin
                duty <= DUTY_IDLE;
                duty_trial <= 7'd0;
                duty_code <= 7'd0;
                duty_swap <= 1'b0;
            end else
                case (duty)
                    DUTY_IDLE: begin
                        duty <= DUTY_WAIT;
                        duty_timer <= 10'd0;
                    end

                    DUTY_WAIT:
                        if (duty_timer == LAST_DUTY_WAIT) begin
                            duty <= DUTY_CONVERT;
                            duty_timer <= 10'd0;
                            duty_trial <= 7'b1000000;
                            duty_code <= 7'b1000000;
                        end else
                            duty_timer <= duty_timer + 10'd1;

                    DUTY_CONVERT:
                        if (duty_timer != LAST_DUTY_BIT_CYCLE)
                            duty_timer <= duty_timer + 10'd1;
                        else begin
                            duty_timer <= 10'd0;
                            if (!duty_trial[0]) begin
                                duty_trial <= duty_trial >> 1;
                                duty_code <= duty_kept | (duty_trial >> 1);
                            end else begin
                                duty_trial <= 7'b1000000;
                                duty_code <= 7'b1000000;
                                duty_swap <= !duty_swap;
                                if (!duty_swap)
                                    duty_first <= duty_kept;
                                else begin
                                    duty_reading <= duty_sum;
                                    if (duty_sum < {duty_low, 1'b0} || duty_sum > {duty_high, 1'b0})
                                        duty_flag <= 1'b1;
                                end
                            end
                        end

                    default:
                        duty <= DUTY_IDLE;
                endcase
        end
    end

    // sequencer
    logic [7:0] distance_low, distance_high;
    logic [2:0] kept;
    logic [7:0] kept_distance;
    logic [7:0] kept_count;
    logic       window_good;
    logic [2:0] code_found;

    assign distance_low = measure_count >= TARGET ? measure_count - TARGET : TARGET - measure_count;
    assign distance_high = TARGET - slow_count;
    assign window_good = measure_count >= TARGET_LOW && measure_count <= TARGET_HIGH;
    assign code_found = measure_count >= TARGET ? band : code;

    always_comb begin
        kept = band;
        kept_distance = distance_low;
        kept_count = measure_count;
        if (slow_valid && band != 3'd7 && distance_high < distance_low) begin
            kept = band + 3'd1;
            kept_distance = distance_high;
            kept_count = slow_count;
        end
    end

    always_comb begin
        state_next = state;
        timer_next = timer;
        step_next = step;
        measuring_next = measuring;
        code_next = code;
        slow_count_next = slow_count;
        slow_valid_next = slow_valid;
        band_next = band;
        band_found_next = band_found;
        preset_next = {p1, p0};
        reach_high_next = reach_high;
        good_next = good;
        bad_next = bad;
        lost_next = lost;
        fault_noband_next = fault_noband;
        fault_nofb_next = fault_nofb;
        fault_nolock_next = fault_nolock;
        attempts_next = attempts;
        measure_start_next = 1'b0;
        measure_abort_next = 1'b0;
        trim_count_next = trim_count;

        if (clear_lost)
            lost_next = 1'b0;

        if (!enable) begin
            state_next = OFF;
            measuring_next = 1'b0;
            measure_abort_next = 1'b1;
            band_next = 3'd0;
            preset_next = 2'b00;
            attempts_next = 2'd0;
        end else if (div_accepted && state != OFF && state != BIAS) begin
            state_next = PRESET;
            timer_next = 8'd0;
            measuring_next = 1'b0;
            measure_abort_next = 1'b1;
            preset_next = 2'b00;
            fault_noband_next = 1'b0;
            fault_nofb_next = 1'b0;
            fault_nolock_next = 1'b0;
            attempts_next = 2'd0;
        end else
            case (state)
                OFF:
                    if (start) begin
                        state_next = BIAS;
                        timer_next = 8'd0;
                        preset_next = 2'b00;
                        fault_noband_next = 1'b0;
                        fault_nofb_next = 1'b0;
                        fault_nolock_next = 1'b0;
                    end

                BIAS:
                    if (timer == BIAS_CYCLES - 8'd1) begin
                        state_next = PRESET;
                        timer_next = 8'd0;
                    end else
                        timer_next = timer + 8'd1;

                PRESET:
                    if (timer != LAST_WAIT_CYCLE)
                        timer_next = timer + 8'd1;
                    else if (manual) begin
                        state_next = TRIM;
                        timer_next = 8'd0;
                        band_next = band_set;
                        band_found_next = band_set;
                        trim_count_next = TARGET;
                    end else begin
                        state_next = SEARCH;
                        timer_next = 8'd0;
                        step_next = 2'd0;
                        code_next = 3'd0;
                        slow_valid_next = 1'b0;
                        slow_count_next = 8'd0;
                        band_next = 3'b100;
                    end

                SEARCH:
                    if (!measuring) begin
                        if (timer == SEARCH_WAIT - 8'd1) begin
                            measure_start_next = 1'b1;
                            measuring_next = 1'b1;
                        end else
                            timer_next = timer + 8'd1;
                    end else if (measure_stall) begin
                        state_next = FAULT;
                        measuring_next = 1'b0;
                        fault_nofb_next = 1'b1;
                        preset_next = 2'b00;
                    end else if (measure_done) begin
                        measuring_next = 1'b0;
                        timer_next = 8'd0;
                        if (step != 2'd3) begin
                            // a count below target marks the trial as the slow end of the interval
                            code_next = code_found;
                            if (measure_count < TARGET) begin
                                slow_count_next = measure_count;
                                slow_valid_next = 1'b1;
                            end
                            case (step)
                                2'd0:    band_next = code_found | 3'b010;
                                2'd1:    band_next = code_found | 3'b001;
                                default: band_next = code_found;
                            endcase
                            step_next = step + 2'd1;
                        // a count of 63 to 65 at an end band closes at V_MID, because the loop's own range covers it.
                        // REACH keeps the count at V_MID for the trim, as its own window is taken at the preset.
                        end else if (band == 3'd0 && measure_count < TARGET_LOW) begin
                            state_next = REACH;
                            reach_high_next = 1'b1;
                            preset_next = 2'b10;
                            trim_count_next = measure_count;
                        end else if (band == 3'd7 && measure_count > TARGET_HIGH) begin
                            state_next = REACH;
                            reach_high_next = 1'b0;
                            preset_next = 2'b01;
                            trim_count_next = measure_count;
                        end else if (kept_distance <= BAND_STEP) begin
                            state_next = TRIM;
                            band_next = kept;
                            band_found_next = kept;
                            trim_count_next = kept_count;
                        end else begin
                            state_next = FAULT;
                            fault_noband_next = 1'b1;
                            preset_next = 2'b00;
                        end
                    end

                REACH:
                    if (!measuring) begin
                        if (timer == LAST_WAIT_CYCLE) begin
                            measure_start_next = 1'b1;
                            measuring_next = 1'b1;
                        end else
                            timer_next = timer + 8'd1;
                    end else if (measure_stall) begin
                        state_next = FAULT;
                        measuring_next = 1'b0;
                        fault_nofb_next = 1'b1;
                        preset_next = 2'b00;
                    end else if (measure_done) begin
                        measuring_next = 1'b0;
                        if (reach_high ? measure_count >= TARGET : measure_count <= TARGET) begin
                            state_next = TRIM;
                            timer_next = 8'd0;
                            band_found_next = band;
                        end else begin
                            state_next = FAULT;
                            fault_noband_next = 1'b1;
                            preset_next = 2'b00;
                        end
                    end

                TRIM:
                    if (timer == TRIM_CYCLES - 8'd1)
                        state_next = CLOSE;
                    else
                        timer_next = timer + 8'd1;

                CLOSE: begin
                    state_next = LOCKING;
                    good_next = 2'd0;
                    bad_next = 2'd0;
                end

                LOCKING, LOCKED:
                    if (!measuring) begin
                        measure_start_next = 1'b1;
                        measuring_next = 1'b1;
                    end else if (measure_stall) begin
                        state_next = FAULT;
                        measuring_next = 1'b0;
                        fault_nofb_next = 1'b1;
                        preset_next = 2'b00;
                        if (state == LOCKED)
                            lost_next = 1'b1;
                    end else if (measure_done) begin
                        measuring_next = 1'b0;
                        if (window_good) begin
                            bad_next = 2'd0;
                            if (state == LOCKING) begin
                                if (good == 2'd3) begin
                                    state_next = LOCKED;
                                    attempts_next = 2'd0;
                                end else
                                    good_next = good + 2'd1;
                            end
                        end else if (state == LOCKED) begin
                            state_next = LOCKING;
                            lost_next = 1'b1;
                            good_next = 2'd0;
                            bad_next = 2'd1;
                        end else begin
                            good_next = 2'd0;
                            if (bad == 2'd3 && attempts == 2'd3) begin
                                state_next = FAULT;
                                fault_nolock_next = 1'b1;
                                preset_next = 2'b00;
                            end else if (bad == 2'd3) begin
                                state_next = PRESET;
                                timer_next = 8'd0;
                                preset_next = 2'b00;
                                attempts_next = attempts + 2'd1;
                            end else
                                bad_next = bad + 2'd1;
                        end
                    end

                default: begin
                    state_next = FAULT;
                    preset_next = 2'b00;
                end
            endcase
    end

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            timer <= 8'd0;
            step <= 2'd0;
            measuring <= 1'b0;
            code <= 3'd0;
            slow_count <= 8'd0;
            slow_valid <= 1'b0;
            band_found <= 3'd0;
            reach_high <= 1'b0;
            good <= 2'd0;
            bad <= 2'd0;
            lost <= 1'b0;
            fault_noband <= 1'b0;
            fault_nofb <= 1'b0;
            fault_nolock <= 1'b0;
            attempts <= 2'd0;
            measure_start <= 1'b0;
            measure_abort <= 1'b0;
            trim_count <= 8'd0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            step <= step_next;
            measuring <= measuring_next;
            code <= code_next;
            slow_count <= slow_count_next;
            slow_valid <= slow_valid_next;
            band_found <= band_found_next;
            reach_high <= reach_high_next;
            good <= good_next;
            bad <= bad_next;
            lost <= lost_next;
            fault_noband <= fault_noband_next;
            fault_nofb <= fault_nofb_next;
            fault_nolock <= fault_nolock_next;
            attempts <= attempts_next;
            measure_start <= measure_start_next;
            measure_abort <= measure_abort_next;
            trim_count <= trim_count_next;
        end
    end

    // pump trim, T = round(8 W / count) held to 16 to 47, with W the band's weight in eighths of a step
    function automatic logic [8:0] trim_weight(input logic [2:0] index);
        case (index)
            3'd0:    trim_weight = 9'd284;
            3'd1:    trim_weight = 9'd270;
            3'd2:    trim_weight = 9'd260;
            3'd3:    trim_weight = 9'd256;
            3'd4:    trim_weight = 9'd254;
            3'd5:    trim_weight = 9'd253;
            3'd6:    trim_weight = 9'd253;
            default: trim_weight = 9'd252;
        endcase
    endfunction

    // restoring division of 16 W + count by 2 count, six quotient bits. A quotient of 64 or more leaves all six
    // set, and a count of 0 does too, so both give the top trim.
    assign trim_step = {1'b0, trim_remainder} >= trim_divisor;
    assign trim_computed = trim_quotient < TRIM_BASE ? TRIM_BASE : trim_quotient > TRIM_TOP ? TRIM_TOP : trim_quotient;
    assign trim_value = manual_trim_enable ? manual_trim : trim_computed;
    assign trim_offset = trim_value - TRIM_BASE;
    assign trim_code = trim_offset[4:0];
    assign trim_in_use = {1'b0, trim} + TRIM_BASE;

    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            trim_remainder <= 13'd0;
            trim_divisor <= 14'd0;
            trim_quotient <= 6'd0;
        end else if (state == TRIM) begin
            if (timer == 8'd0) begin
                trim_remainder <= {trim_weight(band), 4'd0} + {5'd0, trim_count};
                trim_divisor <= {trim_count, 6'd0};
                trim_quotient <= 6'd0;
            end else if (timer <= TRIM_LAST_STEP) begin
                if (trim_step)
                    trim_remainder <= trim_remainder - trim_divisor[12:0];
                trim_divisor <= trim_divisor >> 1;
                trim_quotient <= {trim_quotient[4:0], trim_step};
            end
        end
    end

    // outputs, each from its own flop so that no decode glitch reaches pll_core
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            en <= 1'b0;
            fast <= 1'b0;
            cal <= 1'b0;
            p1 <= 1'b0;
            p0 <= 1'b0;
            pump_en <= 1'b0;
            band <= 3'd0;
            locked <= 1'b0;
            fault <= 1'b0;
            trim <= TRIM_RESET_CODE;
        end else begin
            en <= state_next != OFF;
            fast <= state_next == BIAS;
            cal <= state_next == BIAS || state_next == PRESET || state_next == SEARCH
                   || state_next == REACH || state_next == TRIM || state_next == FAULT;
            {p1, p0} <= preset_next;
            pump_en <= state_next == LOCKING || state_next == LOCKED;
            band <= band_next;
            locked <= state_next == LOCKED;
            fault <= fault_noband_next || fault_nofb_next || fault_nolock_next;

            // the trim moves only while the pump is off, so OFF returns it to 32 one edge after PUMP_EN fell
            if (state == TRIM && timer == TRIM_APPLY)
                trim <= trim_code;
            else if (state == OFF)
                trim <= TRIM_RESET_CODE;
        end
    end

    assign div = divide;

endmodule
