// LIGHT-KINDLE test controller

module kindle_test #(
    parameter int PARK_CYCLES = 2,
    parameter int LOAD_CYCLES = 3,
    parameter int CLEAR_CYCLES = 24,
    parameter int SETTLE_CYCLES = 5
) (
    input  logic        TCK,
    input  logic        TRST_N,
    input  logic        TEST_EN,
    input  logic        SHIFT_EN,
    input  logic [11:0] WIN_LO,
    input  logic [11:0] WIN_HI,
    input  logic        PG_LV,
    output logic        SO,
    output logic        HOLD,
    output logic        CLEAR,
    output logic        LOAD_EN
);

    typedef enum logic [3:0] {
        IDLE,
        PARK,
        LOAD,
        DRAIN,
        SETTLE,
        COUNT,
        DONE,
        EXIT_PARK,
        EXIT_DRAIN,
        EXIT_SETTLE
    } state_t;

    localparam logic [11:0] COUNT_MAX = 12'hfff;

    state_t      state, state_next;
    logic [4:0]  timer;
    logic        timer_done;
    logic        pg_meta, pg_sync;
    logic [11:0] count;
    logic        overflow;
    logic        measured;
    logic        pass;
    logic [13:0] result;

    // Synchronise power-good
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            pg_meta <= 1'b0;
            pg_sync <= 1'b0;
        end else begin
            pg_meta <= PG_LV;
            pg_sync <= pg_meta;
        end
    end

    // Sequence steps
    always_comb begin
        state_next = state;
        case (state)
            IDLE:        if (TEST_EN) state_next = PARK;
            PARK:        if (!TEST_EN) state_next = EXIT_PARK; else if (timer_done) state_next = LOAD;
            LOAD:        if (!TEST_EN) state_next = EXIT_PARK; else if (timer_done) state_next = DRAIN;
            DRAIN:       if (!TEST_EN) state_next = EXIT_PARK; else if (timer_done) state_next = SETTLE;
            SETTLE:      if (!TEST_EN) state_next = EXIT_PARK; else if (timer_done) state_next = COUNT;
            COUNT:       if (!TEST_EN) state_next = EXIT_PARK; else if (pg_sync || count == COUNT_MAX) state_next = DONE;
            DONE:        if (!TEST_EN) state_next = EXIT_PARK;
            EXIT_PARK:   if (timer_done) state_next = EXIT_DRAIN;
            EXIT_DRAIN:  if (timer_done) state_next = EXIT_SETTLE;
            EXIT_SETTLE: if (timer_done) state_next = IDLE;
            default:     state_next = IDLE;
        endcase
    end

    // Load the step timer on each change of step
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            state <= IDLE;
            timer <= '0;
        end else begin
            state <= state_next;
            if (state_next != state) begin
                case (state_next)
                    PARK, EXIT_PARK:    timer <= 5'(PARK_CYCLES - 1);
                    LOAD:               timer <= 5'(LOAD_CYCLES - 1);
                    DRAIN, EXIT_DRAIN:  timer <= 5'(CLEAR_CYCLES - 1);
                    SETTLE, EXIT_SETTLE: timer <= 5'(SETTLE_CYCLES - 1);
                    default:            timer <= '0;
                endcase
            end else if (timer != '0) begin
                timer <= timer - 5'd1;
            end
        end
    end

    assign timer_done = (timer == '0);

    // Register the analog controls from the next step, so they never glitch
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            HOLD    <= 1'b0;
            CLEAR   <= 1'b0;
            LOAD_EN <= 1'b0;
        end else begin
            case (state_next)
                PARK:                          {HOLD, LOAD_EN, CLEAR} <= 3'b100;
                LOAD, SETTLE:                  {HOLD, LOAD_EN, CLEAR} <= 3'b110;
                DRAIN, EXIT_DRAIN:             {HOLD, LOAD_EN, CLEAR} <= 3'b111;
                COUNT, DONE:                   {HOLD, LOAD_EN, CLEAR} <= 3'b010;
                EXIT_PARK, EXIT_SETTLE:        {HOLD, LOAD_EN, CLEAR} <= 3'b110;
                default:                       {HOLD, LOAD_EN, CLEAR} <= 3'b000;
            endcase
        end
    end

    // Count clocks from the release of HOLD until power-good
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N) begin
            count    <= '0;
            overflow <= 1'b0;
            measured <= 1'b0;
        end else if (state == IDLE && TEST_EN) begin
            count    <= '0;
            overflow <= 1'b0;
            measured <= 1'b0;
        end else if (state == COUNT && TEST_EN) begin
            if (pg_sync) begin
                measured <= 1'b1;
            end else if (count == COUNT_MAX) begin
                overflow <= 1'b1;
                measured <= 1'b1;
            end else begin
                count <= count + 12'd1;
            end
        end
    end

    // Compare with the window
    assign pass = measured && !overflow && (count >= WIN_LO) && (count <= WIN_HI);

    // Capture while SHIFT_EN is low, shift MSB first while it is high
    always_ff @(posedge TCK or negedge TRST_N) begin
        if (!TRST_N)
            result <= '0;
        else if (SHIFT_EN)
            result <= {result[12:0], 1'b0};
        else
            result <= {overflow, pass, count};
    end

    assign SO = result[13];

endmodule
