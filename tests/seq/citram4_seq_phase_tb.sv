`timescale 1ns / 1ps

module citram4_seq_phase_tb;

    localparam real HALF_PERIOD = 2.5;
    localparam int  ACCESS_CLOCKS = 8;
    localparam int  SYNC_LATENCY = 3;         // ready to ref_preset, in rising edges

    // CONTROL OUTPUTS BY CLOCK OF THE ACCESS
    // Bit order: wl_rw_en ref_en sense_en sae dout_valid ref_preset write_en wl_w_en busy
    localparam logic [8:0] IDLE_OUTPUTS   = 9'b0_0_0_0_0_0_0_0_0;
    localparam logic [8:0] DOWN_OUTPUTS   = 9'b0_0_0_0_0_0_0_0_1;
    localparam logic [8:0] PRESET_OUTPUTS = 9'b0_0_0_0_0_1_0_0_1;

    function automatic logic [8:0] phase_row(input bit write, input int k);
        if (!write)
            case (k)
                0: return 9'b1_1_1_0_0_0_0_0_1;
                1: return 9'b1_0_1_0_0_0_0_0_1;
                2: return 9'b0_0_1_1_0_0_0_0_1;
                3: return 9'b0_0_0_0_1_0_0_0_1;
                4: return 9'b0_0_0_0_0_1_0_0_1;
                5: return 9'b0_0_0_0_0_0_0_0_1;
                6: return 9'b0_0_0_0_0_0_0_0_1;
                default: return 9'b0_0_0_0_0_0_0_0_0;
            endcase
        else
            case (k)
                0: return 9'b0_0_0_0_0_0_1_0_1;
                1: return 9'b1_0_0_0_0_0_1_0_1;
                2: return 9'b1_0_0_0_0_0_1_0_1;
                3: return 9'b0_0_0_0_0_0_1_0_1;
                4: return 9'b0_0_0_0_0_0_1_1_1;
                5: return 9'b0_0_0_0_0_0_1_1_1;
                6: return 9'b0_0_0_0_0_0_0_0_1;
                default: return 9'b0_0_0_0_0_0_0_0_0;
            endcase
    endfunction

    // READ AND WRITE EDGE TIMES
    // Rise and fall of each control after the start of the access, in ns,
    // with a negative rise for a signal that must stay low.
    localparam int CONTROLS = 8;
    localparam int WL_RW_EN = 0, REF_EN = 1, SENSE_EN = 2, SAE = 3,
                   DOUT_VALID = 4, REF_PRESET = 5, WRITE_EN = 6, WL_W_EN = 7;

    function automatic string control_name(input int index);
        case (index)
            WL_RW_EN:   return "wl_rw_en";
            REF_EN:     return "ref_en";
            SENSE_EN:   return "sense_en";
            SAE:        return "sae";
            DOUT_VALID: return "dout_valid";
            REF_PRESET: return "ref_preset";
            WRITE_EN:   return "write_en";
            default:    return "wl_w_en";
        endcase
    endfunction

    function automatic real table_rise(input bit write, input int index);
        if (!write)
            case (index)
                WL_RW_EN, REF_EN, SENSE_EN: return 0.0;
                SAE:        return 10.0;
                DOUT_VALID: return 15.0;
                REF_PRESET: return 20.0;
                default:    return -1.0;
            endcase
        else
            case (index)
                WRITE_EN: return 0.0;
                WL_RW_EN: return 5.0;
                WL_W_EN:  return 20.0;
                default:  return -1.0;
            endcase
    endfunction

    function automatic real table_fall(input bit write, input int index);
        if (!write)
            case (index)
                REF_EN:     return 5.0;
                WL_RW_EN:   return 10.0;
                SENSE_EN, SAE: return 15.0;
                DOUT_VALID: return 20.0;
                REF_PRESET: return 25.0;
                default:    return -1.0;
            endcase
        else
            case (index)
                WL_RW_EN:          return 15.0;
                WL_W_EN, WRITE_EN: return 30.0;
                default:           return -1.0;
            endcase
    endfunction

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        req = 1'b0, we = 1'b0, ready = 1'b0;
    logic [3:0]  addr_in = '0;
    logic [15:0] din_in = '0;

    logic        busy, dout_valid;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        wl_rw_en, wl_w_en, ref_en, sense_en, sae, write_en, ref_preset;
    logic [8:0]  controls;

    citram4_seq dut (.*);

    assign controls = {wl_rw_en, ref_en, sense_en, sae, dout_valid, ref_preset,
                       write_en, wl_w_en, busy};

    always #HALF_PERIOD clk = ~clk;

    int failures = 0;
    int checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL %0t ps: %s", $time, what);
    endtask

    // REFERENCE MODEL
    // Updated on each rising edge from the values just before it. A request
    // is taken where req is high and busy was low over the clock that ends.
    typedef enum {DOWN, PRESET, UP} mode_t;

    mode_t       mode = DOWN;
    logic [1:0]  ready_seen = '0;
    int          edge_count = 0;
    bit          active = 0;
    bit          taken = 0;
    bit          access_write;
    int          access_start;
    logic [15:0] access_din = '0;
    logic [3:0]  expected_addr = '0;
    int          accepted = 0;
    int          preset_edge = -1, first_access_edge = -1;
    int          previous_start = -1, spacing_failures = 0, back_to_back = 0;
    real         read_start = -1, write_start = -1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode = DOWN;
            ready_seen = '0;
            active = 0;
            taken = 0;
        end else begin
            edge_count++;
            taken = 0;

            if (!ready_seen[1]) begin
                mode = DOWN;
                active = 0;
            end else if (mode == DOWN) begin
                mode = PRESET;
                if (preset_edge < 0) preset_edge = edge_count;
            end else if (mode == PRESET) begin
                mode = UP;
            end else begin
                if (active && edge_count - access_start >= ACCESS_CLOCKS) active = 0;
                if (!active && req && !busy) taken = 1;
            end

            if (taken) begin
                if (previous_start >= 0 && edge_count - previous_start == ACCESS_CLOCKS)
                    back_to_back++;
                if (previous_start >= 0 && edge_count - previous_start < ACCESS_CLOCKS)
                    spacing_failures++;
                previous_start = edge_count;
                active = 1;
                access_start = edge_count;
                access_write = we;
                if (we) access_din = din_in;
                expected_addr = addr_in;
                accepted++;
                if (first_access_edge < 0) first_access_edge = edge_count;
                if (!we && read_start < 0) read_start = $realtime;
                if (we && write_start < 0) write_start = $realtime;
            end

            ready_seen = {ready_seen[0], ready};
        end

    function automatic logic [8:0] expected_controls;
        if (mode == DOWN)   return DOWN_OUTPUTS;
        if (mode == PRESET) return PRESET_OUTPUTS;
        if (!active)        return IDLE_OUTPUTS;
        return phase_row(access_write, edge_count - access_start);
    endfunction

    // CYCLE CHECK
    always @(negedge clk) if (rst_n) begin
        checks++;
        if (controls !== expected_controls())
            fail($sformatf("controls %b, expected %b (mode %s, clock %0d of access)",
                           controls, expected_controls(), mode.name(),
                           active ? edge_count - access_start : -1));
        if (addr !== expected_addr)
            fail($sformatf("addr %h, expected %h", addr, expected_addr));
        if (active && access_write && din !== access_din)
            fail($sformatf("din %h, expected %h", din, access_din));
        if (wl_rw_en && wl_w_en) fail("wl_rw_en and wl_w_en both high");
        if (ref_en && !wl_rw_en) fail("ref_en high without wl_rw_en");
    end

    // ACCESSES SEEN AT THE MACRO PINS
    int   started = 0, strobes = 0;
    logic previous_write_en = 0, previous_sense_en = 0;
    always @(negedge clk) begin
        if ((write_en && !previous_write_en) || (sense_en && !previous_sense_en)) started++;
        if (dout_valid) strobes++;
        previous_write_en = write_en;
        previous_sense_en = sense_en;
    end

    // EDGE LOG
    real edge_time [$];
    int  edge_control [$];

    task automatic log_edge(input int index);
        edge_time.push_back($realtime);
        edge_control.push_back(index);
    endtask

    always @(wl_rw_en)   log_edge(WL_RW_EN);
    always @(ref_en)     log_edge(REF_EN);
    always @(sense_en)   log_edge(SENSE_EN);
    always @(sae)        log_edge(SAE);
    always @(dout_valid) log_edge(DOUT_VALID);
    always @(ref_preset) log_edge(REF_PRESET);
    always @(write_en)   log_edge(WRITE_EN);
    always @(wl_w_en)    log_edge(WL_W_EN);

    // Icarus crashes on a queue local to an automatic task, so the edges
    // seen are kept as a count and the first two times.
    task automatic compare_edges(input bit write, input real start);
        string access = write ? "write" : "read";
        for (int index = 0; index < CONTROLS; index++) begin
            real   rise = table_rise(write, index);
            real   fall = table_fall(write, index);
            int    wanted = rise < 0 ? 0 : 2;
            int    seen = 0;
            real   first = -1, second = -1;
            string text = "";
            foreach (edge_time[i])
                if (edge_control[i] == index && edge_time[i] >= start &&
                    edge_time[i] < start + ACCESS_CLOCKS * 2 * HALF_PERIOD - 0.01) begin
                    if (seen == 0) first = edge_time[i] - start;
                    if (seen == 1) second = edge_time[i] - start;
                    seen++;
                    text = {text, $sformatf(" %0.1f", edge_time[i] - start)};
                end
            $display("%s %s edges (ns):%s", access, control_name(index), text);
            checks++;
            if (start < 0)
                fail($sformatf("no %s access to time", access));
            else if (seen != wanted)
                fail($sformatf("%s %s has %0d edges, expected %0d", access,
                               control_name(index), seen, wanted));
            else if (wanted == 2 && (first < rise - 0.01 || first > rise + 0.01 ||
                                     second < fall - 0.01 || second > fall + 0.01))
                fail($sformatf("%s %s edges at %0.3f and %0.3f ns, expected %0.1f and %0.1f ns",
                               access, control_name(index), first, second, rise, fall));
        end
    endtask

    // DRIVER
    // Holds each request until it is taken, as a user that waits for busy low,
    // and returns on the falling edge after it was taken.
    int issued = 0, reads_issued = 0;

    task automatic issue(input bit write, input logic [3:0] address,
                         input logic [15:0] data);
        req = 1'b1; we = write; addr_in = address; din_in = data;
        do @(negedge clk); while (!taken);
        issued++;
        if (!write) reads_issued++;
    endtask

    task automatic release_request;
        req = 1'b0; we = 1'b0; addr_in = 4'hx; din_in = 16'hxxxx;
    endtask

    real ready_time = -1, first_preset_rise = -1, first_preset_fall = -1;
    real first_busy_fall = -1;
    always @(posedge ref_preset) if (first_preset_rise < 0) first_preset_rise = $realtime;
    always @(negedge ref_preset)
        if (first_preset_rise >= 0 && first_preset_fall < 0) first_preset_fall = $realtime;
    always @(negedge busy)       if (first_busy_fall < 0)   first_busy_fall = $realtime;

    initial begin
        #11 rst_n = 1'b1;

        // request held from reset through start-up
        fork
            begin
                #30.3 ready = 1'b1;
                ready_time = $realtime;
            end
            issue(0, 4'd9, 16'h0000);
        join

        // back-to-back burst
        issue(1, 4'd3,  16'ha5a5);
        issue(1, 4'd12, 16'h5a5a);
        issue(0, 4'd3,  16'h0000);
        issue(0, 4'd12, 16'h0000);
        issue(1, 4'd0,  16'hffff);
        issue(0, 4'd0,  16'h0000);
        release_request();
        repeat (12) @(negedge clk);

        // lone read, then a one-clock request while busy is not queued
        issue(0, 4'd7, 16'h0000);
        release_request();
        @(negedge clk);
        req = 1'b1; we = 1'b1; addr_in = 4'd1; din_in = 16'h1234;
        @(negedge clk);
        release_request();
        repeat (16) @(negedge clk);

        // supply dip drops ready, and the preset repeats before the next access
        #1.1 ready = 1'b0;
        repeat (6) @(negedge clk);
        #0.7 ready = 1'b1;
        @(negedge clk);
        issue(1, 4'd15, 16'h8001);
        issue(0, 4'd15, 16'h0000);
        release_request();
        repeat (12) @(negedge clk);

        // SUMMARY CHECKS
        checks += 8;
        if (accepted != issued)
            fail($sformatf("%0d requests issued, %0d taken", issued, accepted));
        if (started != issued)
            fail($sformatf("%0d requests issued, %0d accesses at the pins", issued, started));
        if (strobes != reads_issued)
            fail($sformatf("%0d reads issued, %0d dout_valid strobes", reads_issued, strobes));
        if (back_to_back != 7 || spacing_failures != 0)
            fail($sformatf("%0d back-to-back starts (expected 7), %0d closer than %0d clocks",
                           back_to_back, spacing_failures, ACCESS_CLOCKS));
        if (first_preset_rise < 0 || first_preset_fall - first_preset_rise != 2 * HALF_PERIOD)
            fail("first ref_preset pulse is not one clock wide");
        if (first_busy_fall != first_preset_fall)
            fail($sformatf("busy fell at %0.1f ns, first ref_preset ended at %0.1f ns",
                           first_busy_fall, first_preset_fall));
        if (preset_edge < 0 || first_access_edge != preset_edge + 2)
            fail("request held through start-up not taken on the first clock after the preset");
        if (ready_time < 0 ||
            first_preset_rise - ready_time > SYNC_LATENCY * 2 * HALF_PERIOD ||
            first_preset_rise - ready_time < (SYNC_LATENCY - 1) * 2 * HALF_PERIOD)
            fail($sformatf("ref_preset rose %0.1f ns after ready", first_preset_rise - ready_time));

        compare_edges(0, read_start);
        compare_edges(1, write_start);

        $display("ready high %0.1f ns, first ref_preset %0.1f to %0.1f ns, busy low %0.1f ns",
                 ready_time, first_preset_rise, first_preset_fall, first_busy_fall);
        $display("requests issued: %0d", issued);
        $display("back-to-back starts: %0d", back_to_back);
        $display("checks made: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Counted in clocks so that a hung sequencer still ends the run.
    initial begin
        repeat (600) @(posedge clk);
        fail("bench did not finish within 600 clocks");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
