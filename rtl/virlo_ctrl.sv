// Wake controller of the Virlo acoustic wake-up macro.
module virlo_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       BIAS_OK,
    input  logic [1:0] CMP,
    input  logic [2:0] HOLD,
    output logic       WUP,
    output logic       ARMED,
    output logic       NORMAL,
    output logic       SETTLE_SF,
    output logic       SETTLE_OA,
    output logic       SETTLE_AMP2
);

    // TIMING IN CLK PERIODS
    localparam int START_SF   = 32;  // after reset release
    localparam int START_OA   = 34;
    localparam int START_AMP2 = 36;
    localparam int START_ARM  = 40;
    localparam int MODE_SF    = 16;  // after each WUP edge, where the follower changes mode
    localparam int MODE_OA    = 18;
    localparam int MODE_AMP2  = 20;
    localparam int MODE_OPEN  = 24;

    typedef enum logic [2:0] {
        STARTING,
        LISTENING,
        RISING,
        AWAKE,
        FALLING
    } state_t;

    // RESET SYNCHRONISER
    logic reset_request_n;
    logic reset_meta_n;
    logic reset_n;

    assign reset_request_n = EN & BIAS_OK;

    always_ff @(posedge CLK or negedge reset_request_n) begin
        if (!reset_request_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // HOLD SYNCHRONISER
    // The bits can resolve one period apart, so a change from 4 to 3 can pass
    // through 0 and end a wake early. A value is taken only once two
    // successive synchronised samples agree.
    logic [2:0] hold_meta;
    logic [2:0] hold_sync;
    logic [2:0] hold_last;
    logic [2:0] hold_value;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            hold_meta  <= '0;
            hold_sync  <= '0;
            hold_last  <= '0;
            hold_value <= '0;
        end else begin
            hold_meta <= HOLD;
            hold_sync <= hold_meta;
            hold_last <= hold_sync;
            if (hold_sync == hold_last) hold_value <= hold_last;
        end
    end

    // EDGE CAPTURE
    // One flop per edge and bit, each with D tied high. The clear comes from a
    // CLK-domain flop, so it is glitch-free and only released at a CLK edge.
    logic       capture_clear;
    logic [1:0] rise_hit;
    logic [1:0] fall_hit;
    wire        hit;

    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : g_capture
        always_ff @(posedge CMP[bit_index] or posedge capture_clear) begin
            if (capture_clear) rise_hit[bit_index] <= 1'b0;
            else               rise_hit[bit_index] <= 1'b1;
        end

        always_ff @(negedge CMP[bit_index] or posedge capture_clear) begin
            if (capture_clear) fall_hit[bit_index] <= 1'b0;
            else               fall_hit[bit_index] <= 1'b1;
        end
    end

    assign hit = |{rise_hit, fall_hit};

    // EDGE SYNCHRONISER
    logic edge_meta;
    logic edge_seen;

    // CONTROL STATE
    (* fsm_encoding = "none" *)
    state_t     state;     // binary, so a netlist state can be set by name
    logic [5:0] phase;     // periods since the last state change
    logic [8:0] silence;   // periods since the last edge seen while awake
    logic [8:0] hold_limit;

    state_t     state_next;
    logic [5:0] phase_next;
    logic [8:0] silence_next;
    logic       capture_open_next;

    assign hold_limit = 9'd2 << hold_value;

    always_comb begin
        state_next   = state;
        phase_next   = (phase == '1) ? phase : phase + 6'd1;
        silence_next = silence;

        case (state)
            STARTING: begin
                if (phase_next == 6'(START_ARM)) begin
                    state_next = LISTENING;
                    phase_next = '0;
                end
            end

            LISTENING: begin
                if (edge_seen) begin
                    state_next = RISING;
                    phase_next = '0;
                end
            end

            RISING: begin
                if (phase_next == 6'(MODE_OPEN)) begin
                    state_next   = AWAKE;
                    phase_next   = '0;
                    silence_next = '0;
                end
            end

            AWAKE: begin
                // An edge seen restarts the count ahead of the terminal count
                // test. The limit comes from hold_value, so a change of HOLD
                // takes effect once the synchroniser has taken it, a few
                // periods after the pins change.
                if (edge_seen) begin
                    silence_next = '0;
                end else if (silence + 9'd1 >= hold_limit) begin
                    state_next = FALLING;
                    phase_next = '0;
                end else begin
                    silence_next = silence + 9'd1;
                end
            end

            FALLING: begin
                if (phase_next == 6'(MODE_OPEN)) begin
                    state_next = LISTENING;
                    phase_next = '0;
                end
            end

            default: begin
                state_next = STARTING;
                phase_next = '0;
            end
        endcase

        capture_open_next = (state_next == LISTENING || state_next == AWAKE) && !edge_seen;
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state   <= STARTING;
            phase   <= '0;
            silence <= '0;
        end else begin
            state   <= state_next;
            phase   <= phase_next;
            silence <= silence_next;
        end
    end

    // Both stages are cleared with the capture flops, so an edge in flight
    // when the window closes can never be seen later.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            edge_meta     <= 1'b0;
            edge_seen     <= 1'b0;
            capture_clear <= 1'b1;
        end else if (!capture_open_next) begin
            edge_meta     <= 1'b0;
            edge_seen     <= 1'b0;
            capture_clear <= 1'b1;
        end else begin
            edge_meta     <= hit;
            edge_seen     <= edge_meta;
            capture_clear <= 1'b0;
        end
    end

    // OUTPUT REGISTERS
    logic wake;
    logic armed;
    logic settle_sf;
    logic settle_oa;
    logic settle_amp2;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            wake        <= 1'b0;
            armed       <= 1'b0;
            settle_sf   <= 1'b1;
            settle_oa   <= 1'b1;
            settle_amp2 <= 1'b1;
        end else begin
            wake  <= (state_next == RISING || state_next == AWAKE);
            armed <= armed || (state_next == LISTENING);

            case (state_next)
                STARTING: begin
                    settle_sf   <= (phase_next < 6'(START_SF));
                    settle_oa   <= (phase_next < 6'(START_OA));
                    settle_amp2 <= (phase_next < 6'(START_AMP2));
                end
                // NORMAL steps the follower's gate charge onto MEMS at both
                // edges of WUP, so both windows reset the whole path, front first.
                RISING, FALLING: begin
                    settle_sf   <= (phase_next < 6'(MODE_SF));
                    settle_oa   <= (phase_next < 6'(MODE_OA));
                    settle_amp2 <= (phase_next < 6'(MODE_AMP2));
                end
                default: begin
                    settle_sf   <= 1'b0;
                    settle_oa   <= 1'b0;
                    settle_amp2 <= 1'b0;
                end
            endcase
        end
    end

    assign WUP         = wake;
    assign NORMAL      = wake;
    assign ARMED       = armed;
    assign SETTLE_SF   = settle_sf;
    assign SETTLE_OA   = settle_oa;
    assign SETTLE_AMP2 = settle_amp2;

endmodule
