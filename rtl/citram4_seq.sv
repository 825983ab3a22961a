// Read and write phase sequencer of the citram4 macro.

module citram4_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr_in,
    input  logic [15:0] din_in,
    output logic        busy,
    output logic        dout_valid,
    input  logic        ready,       // macro VDD detector, asynchronous

    output logic [3:0]  addr,
    output logic [15:0] din,
    output logic        wl_rw_en,
    output logic        wl_w_en,
    output logic        ref_en,
    output logic        sense_en,
    output logic        sae,
    output logic        write_en,
    output logic        ref_preset
);

    localparam logic [1:0] WAIT_READY = 2'd0;
    localparam logic [1:0] PRESET     = 2'd1;
    localparam logic [1:0] IDLE       = 2'd2;
    localparam logic [1:0] ACCESS     = 2'd3;
    localparam logic [2:0] LAST_STEP  = 3'd7;

    logic       ready_meta, ready_sync;
    logic [1:0] state, state_next;
    logic [2:0] step, step_next;             // clock of the access, 0 to 7
    logic       write_access, write_next;
    logic       accept;
    logic       reading, writing;

    // READY SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ready_meta <= 1'b0;
            ready_sync <= 1'b0;
        end else begin
            ready_meta <= ready;
            ready_sync <= ready_meta;
        end

    // NEXT STATE
    // A request is taken on an edge that ends a clock with busy low, which is
    // an idle clock or the last clock of an access.
    always_comb begin
        accept     = 1'b0;
        state_next = state;
        step_next  = step;
        write_next = write_access;

        case (state)
            WAIT_READY: if (ready_sync) state_next = PRESET;
            PRESET:     state_next = IDLE;
            IDLE:       accept = req;
            ACCESS:
                if (step != LAST_STEP) step_next = step + 3'd1;
                else if (req)          accept = 1'b1;
                else                   state_next = IDLE;
            default:    state_next = WAIT_READY;
        endcase

        if (accept) begin
            state_next = ACCESS;
            step_next  = 3'd0;
            write_next = we;
        end

        // Losing ready drops every enable and repeats the reference preset.
        if (!ready_sync) begin
            accept     = 1'b0;
            state_next = WAIT_READY;
            step_next  = 3'd0;
            write_next = 1'b0;
        end
    end

    assign reading = (state_next == ACCESS) && !write_next;
    assign writing = (state_next == ACCESS) && write_next;

    // STATE AND OUTPUT REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= WAIT_READY;
            step         <= 3'd0;
            write_access <= 1'b0;
            busy         <= 1'b1;
            dout_valid   <= 1'b0;
            wl_rw_en     <= 1'b0;
            wl_w_en      <= 1'b0;
            ref_en       <= 1'b0;
            sense_en     <= 1'b0;
            sae          <= 1'b0;
            write_en     <= 1'b0;
            ref_preset   <= 1'b0;
        end else begin
            state        <= state_next;
            step         <= step_next;
            write_access <= write_next;
            busy         <= !((state_next == IDLE) ||
                              (state_next == ACCESS && step_next == LAST_STEP));

            // read: ref_en for T1, wl_rw_en for T1+T2
            ref_en       <= reading && step_next == 3'd0;
            sense_en     <= reading && step_next <= 3'd2;
            sae          <= reading && step_next == 3'd2;
            dout_valid   <= reading && step_next == 3'd3;
            ref_preset   <= (state_next == PRESET) || (reading && step_next == 3'd4);

            // write: WL_RW then WL_W, 10 ns each
            wl_rw_en     <= (reading && step_next <= 3'd1) ||
                            (writing && (step_next == 3'd1 || step_next == 3'd2));
            wl_w_en      <= writing && (step_next == 3'd4 || step_next == 3'd5);
            write_en     <= writing && step_next <= 3'd5;
        end

    // ADDRESS AND DATA
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            addr <= 4'd0;
            din  <= 16'd0;
        end else if (accept) begin
            addr <= addr_in;
            if (we) din <= din_in;
        end

endmodule
