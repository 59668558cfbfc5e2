// KELSO control logic

`timescale 1ns / 1ps

module kelso_ctrl (
    input  logic       ref_clock,
    input  logic       reset,
    input  logic       fb,
    input  logic       phase_ok,

    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,

    output logic       bias_enable,
    output logic       classb_enable,
    output logic       classc_enable,
    output logic       pump_enable,
    output logic       hold,
    output logic       vvar_bypass,
    output logic [4:0] bank,
    output logic [3:0] ratio,
    output logic       lock
);

    // Sequencer timing in REF cycles
    localparam int BIAS_CYCLES = 160;
    localparam int START_CYCLES = 80;
    localparam int HANDOVER_CYCLES = 80;
    localparam int RELEASE_CYCLES = 80;
    // The count reaches REF three cycles after FB through the bank register and the
    // synchroniser, so the state lasts 19 cycles to give the oscillator 16 before the window.
    localparam int SETTLE_CYCLES = 19;
    localparam int WINDOW = 512;
    // A free-running loop crosses the PHASE_OK window, at most 1.04 ns wide (slow), in
    // 1.04 ns / (12.5 ns x error) cycles, so 1,024 cycles reject one more than 81 ppm off
    // wherever its phase enters the window. A hop out of lock gets the short count, because
    // the loop was locked a moment before.
    localparam int LOCK_CYCLES = 1024;
    localparam int HOP_LOCK_CYCLES = 64;
    localparam int PHASE_FAIL_CYCLES = 4;
    localparam int LOCK_TIMEOUT = 2048;

    // A count may miss W by half of the largest bank step (20 MHz, about 2.1 counts at
    // N = 30) plus one count before the search fails.
    localparam int MISS_LIMIT = 3;

    localparam logic [2:0] ADDRESS_CTRL = 3'd0;
    localparam logic [2:0] ADDRESS_N0 = 3'd1;
    localparam logic [2:0] ADDRESS_N1 = 3'd2;
    localparam logic [2:0] ADDRESS_BANK = 3'd3;
    localparam logic [2:0] ADDRESS_CODE0 = 3'd4;
    localparam logic [2:0] ADDRESS_CODE1 = 3'd5;
    localparam logic [2:0] ADDRESS_STATUS = 3'd6;

    typedef enum logic [3:0] {
        STATE_OFF      = 4'd0,
        STATE_BIAS     = 4'd1,
        STATE_START    = 4'd2,
        STATE_HANDOVER = 4'd3,
        STATE_RELEASE  = 4'd4,
        STATE_SETTLE   = 4'd5,
        STATE_COUNT    = 4'd6,
        STATE_LOCKING  = 4'd7,
        STATE_LOCKED   = 4'd8,
        STATE_FAIL     = 4'd9
    } state_t;

    // Release reset in step with REF
    logic [1:0] reset_pipe;
    logic       reset_ref;

    always_ff @(posedge ref_clock or posedge reset)
        if (reset) reset_pipe <= 2'b11;
        else reset_pipe <= {reset_pipe[0], 1'b0};

    assign reset_ref = reset_pipe[1];

    // FB domain: Gray counter
    // The raw reset is released here without a synchroniser. Only differences of the count
    // are read, and none before the search, so a mangled first increment is harmless.
    logic [11:0] fb_binary;
    logic [11:0] fb_binary_next;
    logic [11:0] fb_gray;

    assign fb_binary_next = fb_binary + 12'd1;

    always_ff @(posedge fb or posedge reset)
        if (reset) begin
            fb_binary <= '0;
            fb_gray <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray <= fb_binary_next ^ (fb_binary_next >> 1);
        end

    // Synchronise the count and PHASE_OK
    logic [11:0] gray_meta, gray_sync;
    logic [1:0]  phase_ok_pipe;
    logic [11:0] fb_count, fb_count_previous;

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        for (int i = 0; i < 12; i++) gray_to_binary[i] = ^(gray >> i);
    endfunction

    always_ff @(posedge ref_clock or posedge reset_ref)
        if (reset_ref) begin
            gray_meta <= '0;
            gray_sync <= '0;
            phase_ok_pipe <= '0;
            fb_count <= '0;
            fb_count_previous <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
            phase_ok_pipe <= {phase_ok_pipe[0], phase_ok};
            fb_count <= gray_to_binary(gray_sync);
            fb_count_previous <= fb_count;
        end

    logic phase_ok_sync;
    assign phase_ok_sync = phase_ok_pipe[1];

    // Register block
    logic       ctrl_enable, ctrl_channel, ctrl_override, ctrl_auto_recalibrate;
    logic       recalibrate_request;
    logic [4:0] n0, n1, bank_override;
    logic [4:0] code0, code1;
    logic       lock_flag, loss_of_lock, cal_done, cal_fail;
    state_t     state;

    logic apb_write;
    logic loss_event;
    assign apb_write = psel && penable && pwrite && pready;

    // Ratios below 16 or above 31 cannot be divided and codes above 31 do not exist, so such a
    // write is dropped and answered with PSLVERR. Writes to CODE0, CODE1 and address 7 are
    // answered the same way.
    function automatic logic write_refused(input logic [2:0] address, input logic [7:0] data);
        case (address)
            ADDRESS_N0, ADDRESS_N1: return data < 8'd16 || data > 8'd31;
            ADDRESS_BANK: return data > 8'd31;
            ADDRESS_CODE0, ADDRESS_CODE1, 3'd7: return 1'b1;
            default: return 1'b0;
        endcase
    endfunction

    // Enable and auto-recalibrate leave reset set, so the loop starts and locks with no
    // register write.
    always_ff @(posedge ref_clock or posedge reset_ref)
        if (reset_ref) begin
            ctrl_enable <= 1'b1;
            ctrl_channel <= 1'b0;
            ctrl_override <= 1'b0;
            ctrl_auto_recalibrate <= 1'b1;
            recalibrate_request <= 1'b0;
            n0 <= 5'd30;
            n1 <= 5'd31;
            bank_override <= 5'd16;
        end else begin
            recalibrate_request <= 1'b0;
            if (apb_write && !write_refused(paddr, pwdata))
                case (paddr)
                    ADDRESS_CTRL: begin
                        ctrl_enable <= pwdata[0];
                        ctrl_channel <= pwdata[1];
                        recalibrate_request <= pwdata[2];
                        ctrl_override <= pwdata[3];
                        ctrl_auto_recalibrate <= pwdata[4];
                    end
                    ADDRESS_N0: n0 <= pwdata[4:0];
                    ADDRESS_N1: n1 <= pwdata[4:0];
                    ADDRESS_BANK: bank_override <= pwdata[4:0];
                    default: ;
                endcase
        end

    // Read data and error for the access phase
    logic [7:0] read_value;

    always_comb
        case (paddr)
            ADDRESS_CTRL: read_value = {3'b000, ctrl_auto_recalibrate, ctrl_override, 1'b0, ctrl_channel, ctrl_enable};
            ADDRESS_N0: read_value = {3'b000, n0};
            ADDRESS_N1: read_value = {3'b000, n1};
            ADDRESS_BANK: read_value = {3'b000, bank_override};
            ADDRESS_CODE0: read_value = {3'b000, code0};
            ADDRESS_CODE1: read_value = {3'b000, code1};
            ADDRESS_STATUS: read_value = {state, cal_fail, cal_done, loss_of_lock, lock_flag};
            default: read_value = 8'h00;
        endcase

    // Hold PREADY low while the registers are in reset, so a transfer that starts then
    // waits for them instead of reading zero. The data follow the address in every cycle of a
    // transfer, so they are valid in the cycle in which PREADY is high.
    always_ff @(posedge ref_clock or posedge reset_ref)
        if (reset_ref) begin
            prdata <= '0;
            pslverr <= 1'b0;
            pready <= 1'b0;
        end else begin
            pready <= 1'b1;
            if (psel) begin
                prdata <= pwrite ? 8'h00 : read_value;
                pslverr <= pwrite ? write_refused(paddr, pwdata) : paddr == 3'd7;
            end
        end

    // Sequencer
    logic [10:0] timer;
    logic        restarted;
    logic        active_channel;
    logic        search_channel;
    logic [2:0]  search_bit;
    logic [4:0]  trial_code, best_code, lock_code;
    logic [3:0]  ratio_code;
    logic [10:0] best_miss;
    logic [11:0] window_start;
    logic [10:0] ok_run;
    logic        after_hop;
    logic        fb_seen;
    logic [2:0]  fail_run;
    logic signed [4:0] slip;

    // Window count and its distance from W
    logic [11:0] window_count;
    logic [10:0] miss;
    logic        nearer;
    logic [4:0]  nearest_code;
    logic [10:0] nearest_miss;
    logic [4:0]  next_trial;

    assign window_count = fb_count - window_start;
    assign miss = window_count >= 12'(WINDOW) ? 11'(window_count - 12'(WINDOW)) : 11'(12'(WINDOW) - window_count);
    assign nearer = miss < best_miss;
    assign nearest_code = nearer ? trial_code : best_code;
    assign nearest_miss = nearer ? miss : best_miss;

    // Keep the bit while the oscillator is fast, since a higher code adds capacitance
    always_comb begin
        next_trial = trial_code;
        if (window_count <= 12'(WINDOW)) next_trial[search_bit] = 1'b0;
        if (search_bit != 3'd0) next_trial[search_bit - 3'd1] = 1'b1;
    end

    // Code 0 has no bit to try, so it gets a window of its own when code 1 ran slow
    logic count_code_zero;
    assign count_code_zero = search_bit == 3'd0 && trial_code != 5'd0 && next_trial == 5'd0;

    logic [10:0] lock_run;
    assign lock_run = after_hop ? 11'(HOP_LOCK_CYCLES - 1) : 11'(LOCK_CYCLES - 1);

    // Slip of the FB count against REF since lock
    logic [3:0] fb_delta;
    logic signed [4:0] slip_next;
    assign fb_delta = 4'(fb_count - fb_count_previous);
    assign slip_next = slip + $signed({1'b0, fb_delta}) - 5'sd1;

    logic channel_hop;
    assign channel_hop = ctrl_channel != active_channel;

    assign loss_event = (state == STATE_LOCKED) && !channel_hop
        && ((!phase_ok_sync && fail_run == 3'(PHASE_FAIL_CYCLES - 1)) || slip_next >= 5'sd2 || slip_next <= -5'sd2);

    // Sequencer steps
    task automatic start_search(input logic channel);
        timer <= '0;
        search_channel <= channel;
        search_bit <= 3'd4;
        trial_code <= 5'd16;
        best_miss <= '1;
        ratio_code <= 4'((channel ? n1 : n0) - 5'd16);
        cal_done <= 1'b0;
        state <= STATE_SETTLE;
    endtask

    task automatic restart_or_fail();
        timer <= '0;
        if (restarted) begin
            cal_fail <= 1'b1;
            state <= STATE_FAIL;
        end else begin
            restarted <= 1'b1;
            state <= STATE_START;
        end
    endtask

    task automatic start_locking(input logic channel, input logic [4:0] code, input logic hop);
        timer <= '0;
        active_channel <= channel;
        lock_code <= code;
        ratio_code <= 4'((channel ? n1 : n0) - 5'd16);
        lock_flag <= 1'b0;
        ok_run <= '0;
        after_hop <= hop;
        fb_seen <= 1'b0;
        state <= STATE_LOCKING;
    endtask

    always_ff @(posedge ref_clock or posedge reset_ref)
        if (reset_ref) begin
            state <= STATE_OFF;
            timer <= '0;
            restarted <= 1'b0;
            active_channel <= 1'b0;
            search_channel <= 1'b0;
            search_bit <= 3'd4;
            trial_code <= 5'd16;
            best_code <= 5'd16;
            best_miss <= '1;
            lock_code <= 5'd16;
            code0 <= 5'd16;
            code1 <= 5'd16;
            window_start <= '0;
            ok_run <= '0;
            after_hop <= 1'b0;
            fb_seen <= 1'b0;
            fail_run <= '0;
            slip <= '0;
            lock_flag <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
            ratio_code <= 4'(5'd30 - 5'd16);
        end else begin
            timer <= timer + 11'd1;

            // Clear loss of lock on a write of 1
            if (apb_write && paddr == ADDRESS_STATUS && pwdata[1]) loss_of_lock <= 1'b0;

            if (!ctrl_enable) begin
                state <= STATE_OFF;
                lock_flag <= 1'b0;
            end else
                case (state)
                    STATE_OFF: begin
                        timer <= '0;
                        restarted <= 1'b0;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        state <= STATE_BIAS;
                    end

                    STATE_BIAS:
                        if (timer == 11'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            state <= STATE_START;
                        end

                    STATE_START:
                        if (timer == 11'(START_CYCLES - 1)) begin
                            timer <= '0;
                            state <= STATE_HANDOVER;
                        end

                    STATE_HANDOVER:
                        if (timer == 11'(HANDOVER_CYCLES - 1)) begin
                            timer <= '0;
                            window_start <= fb_count;
                            state <= STATE_RELEASE;
                        end

                    // Check that class-C alone keeps FB running
                    STATE_RELEASE:
                        if (timer == 11'(RELEASE_CYCLES - 1)) begin
                            if (window_count == '0) restart_or_fail();
                            else if (ctrl_override) start_locking(ctrl_channel, lock_code, 1'b0);
                            else start_search(1'b0);
                        end

                    STATE_SETTLE:
                        if (timer == 11'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            window_start <= fb_count;
                            state <= STATE_COUNT;
                        end

                    // Close the window and move to the next bit or channel
                    STATE_COUNT:
                        if (timer == 11'(WINDOW - 1)) begin
                            timer <= '0;
                            best_code <= nearest_code;
                            best_miss <= nearest_miss;
                            if (window_count == '0)
                                restart_or_fail();
                            else if (search_bit != 3'd0) begin
                                trial_code <= next_trial;
                                search_bit <= search_bit - 3'd1;
                                state <= STATE_SETTLE;
                            end else if (count_code_zero) begin
                                trial_code <= 5'd0;
                                state <= STATE_SETTLE;
                            end else if (nearest_miss > 11'(MISS_LIMIT)) begin
                                cal_fail <= 1'b1;
                                state <= STATE_FAIL;
                            end else if (!search_channel) begin
                                code0 <= nearest_code;
                                start_search(1'b1);
                            end else begin
                                code1 <= nearest_code;
                                cal_done <= 1'b1;
                                restarted <= 1'b0;
                                start_locking(ctrl_channel, ctrl_channel ? nearest_code : code0, 1'b0);
                            end
                        end

                    STATE_LOCKING, STATE_LOCKED: begin
                        // Count PHASE_OK runs and the slip
                        if (phase_ok_sync) begin
                            fail_run <= '0;
                            if (ok_run != 11'(LOCK_CYCLES)) ok_run <= ok_run + 11'd1;
                        end else begin
                            ok_run <= '0;
                            if (fail_run != 3'(PHASE_FAIL_CYCLES)) fail_run <= fail_run + 3'd1;
                        end
                        slip <= slip_next;
                        if (fb_delta != '0) fb_seen <= 1'b1;

                        // Hop with the stored code; the loss detectors rest until lock is declared again.
                        // Only a hop out of lock gets the short count, since a loop that never locked
                        // on the old channel is no nearer its new one.
                        if (channel_hop)
                            start_locking(ctrl_channel, ctrl_channel ? code1 : code0, state == STATE_LOCKED);
                        else if (recalibrate_request && !ctrl_override) begin
                            lock_flag <= 1'b0;
                            start_search(1'b0);
                        end else if (state == STATE_LOCKING) begin
                            if (phase_ok_sync && ok_run == lock_run) begin
                                lock_flag <= 1'b1;
                                restarted <= 1'b0;
                                slip <= '0;
                                state <= STATE_LOCKED;
                            end else if (timer == 11'(LOCK_TIMEOUT - 1)) begin
                                // Raise loss of lock when PHASE_OK never holds, after a hop or a search alike.
                                // With no FB edge in the attempt the oscillator has stopped, so restart it
                                // in every mode, since a new attempt on the same code would never end.
                                loss_of_lock <= 1'b1;
                                if (!fb_seen) restart_or_fail();
                                else if (ctrl_auto_recalibrate && !ctrl_override) start_search(1'b0);
                                else start_locking(active_channel, lock_code, 1'b0);
                            end
                        end else if (loss_event) begin
                            loss_of_lock <= 1'b1;
                            if (ctrl_auto_recalibrate && !ctrl_override) begin
                                lock_flag <= 1'b0;
                                start_search(1'b0);
                            end else
                                start_locking(active_channel, lock_code, 1'b0);
                        end
                    end

                    // Stay failed until recalibrate or disable
                    STATE_FAIL:
                        if (recalibrate_request) begin
                            timer <= '0;
                            restarted <= 1'b0;
                            cal_fail <= 1'b0;
                            state <= STATE_START;
                        end

                    default: state <= STATE_OFF;
                endcase
        end

    // Analog controls
    logic searching;
    logic starting;
    assign searching = state == STATE_SETTLE || state == STATE_COUNT;
    assign starting = state == STATE_BIAS || state == STATE_START || state == STATE_HANDOVER
        || state == STATE_RELEASE;

    always_ff @(posedge ref_clock or posedge reset_ref)
        if (reset_ref) begin
            bias_enable <= 1'b0;
            classb_enable <= 1'b0;
            classc_enable <= 1'b0;
            pump_enable <= 1'b0;
            hold <= 1'b1;
            vvar_bypass <= 1'b0;
            bank <= 5'd16;
            ratio <= 4'(5'd30 - 5'd16);
            lock <= 1'b0;
        end else begin
            bias_enable <= state != STATE_OFF;
            classb_enable <= state == STATE_START || state == STATE_HANDOVER;
            classc_enable <= state != STATE_OFF && state != STATE_BIAS && state != STATE_START;
            pump_enable <= state == STATE_LOCKING || state == STATE_LOCKED;
            hold <= !(state == STATE_LOCKING || state == STATE_LOCKED);
            // Keep VVAR on its fast path until the search, since the class-B start pulls
            // about 0.17 V out of it and the 330 kOhm filter alone takes 4 us to return it.
            vvar_bypass <= starting;
            if (searching) bank <= trial_code;
            else if (state == STATE_FAIL) bank <= best_code;
            else bank <= ctrl_override ? bank_override : lock_code;
            ratio <= ratio_code;
            lock <= lock_flag;
        end

endmodule
