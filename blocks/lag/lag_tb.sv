// ============================================================================
// lag_tb.sv        lag counters checked against the state table
// ============================================================================

module lag_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam string TABLE           = "tests/cases/lag_states.csv";
    localparam int    STATES          = 9;
    localparam int    CODES           = 16;
    localparam int    MODULUS         = 256;
    localparam int    WORKLOAD_CYCLES = 20000;
    localparam int    WATCHDOG_CYCLES = 40000;
    localparam int    SEED            = 2101;

    // States in counter order, p for +1 and m for -1
    localparam string NAMES [STATES] = '{"pp", "p0", "pm", "0p", "00", "0m", "mp", "m0", "mm"};

    // ------------------------------------------------------------------------
    // State table
    // ------------------------------------------------------------------------

    // Codes are {x_sign, x_mag, y_sign, y_mag}. read() leaves the first fault
    // in reason and returns 0.
    class StateTable;

        localparam string HEADER = "x_sign,x_mag,y_sign,y_mag,x,y,counter";

        int    decode [CODES];
        string reason = "";

        static function string code_text(logic [3:0] code);
            return $sformatf("%0d,%0d,%0d,%0d", code[3], code[2], code[1], code[0]);
        endfunction

        static function string letter(string value);
            if (value == "+1") return "p";
            if (value == "0")  return "0";
            if (value == "-1") return "m";
            return "";
        endfunction

        static function string stripped(string text);
            int last = text.len() - 1;
            while (last >= 0 && (text[last] == "\n" || text[last] == "\r" || text[last] == " "))
                last--;
            return last < 0 ? "" : text.substr(0, last);
        endfunction

        // Fields past the eighth are counted but not kept
        static function int split(string text, output string fields [8]);
            int count = 0;
            int first = 0;
            foreach (fields[index]) fields[index] = "";
            for (int index = 0; index <= text.len(); index++)
                if (index == text.len() || text[index] == ",") begin
                    if (count < 8 && index > first)
                        fields[count] = text.substr(first, index - 1);
                    count++;
                    first = index + 1;
                end
            return count;
        endfunction

        function bit refuse(string text);
            reason = text;
            return 1'b0;
        endfunction

        function bit read_line(string line, string where);
            string      fields [8];
            int         count;
            int         value;
            logic [3:0] code;
            int         state = -1;

            count = split(line, fields);
            if (count != 7)
                return refuse($sformatf("%s: %0d fields, not 7", where, count));

            // Code
            for (int index = 0; index < 4; index++) begin
                if (fields[index] != "0" && fields[index] != "1")
                    return refuse($sformatf("%s: code %s,%s,%s,%s is not four bits", where,
                                            fields[0], fields[1], fields[2], fields[3]));
                void'($sscanf(fields[index], "%d", value));
                code[3 - index] = value[0];
            end

            // Values and counter
            if (letter(fields[4]) == "" || letter(fields[5]) == "")
                return refuse($sformatf("%s: values %s and %s are not +1, 0 or -1", where,
                                        fields[4], fields[5]));
            for (int index = 0; index < STATES; index++)
                if (fields[6] == {"count_", NAMES[index]})
                    state = index;
            if (state < 0)
                return refuse($sformatf("%s: unknown counter %s", where, fields[6]));
            if (NAMES[state] != {letter(fields[4]), letter(fields[5])})
                return refuse($sformatf("%s: counter %s does not hold x = %s, y = %s", where,
                                        fields[6], fields[4], fields[5]));

            if (decode[code] >= 0)
                return refuse($sformatf("%s: code %s listed twice", where, code_text(code)));
            decode[code] = state;
            return 1'b1;
        endfunction

        function bit read(string path);
            int    file;
            int    number = 0;
            bit    header = 1'b0;
            bit    good   = 1'b1;
            string line;
            string text;
            string missing = "";
            int    used [STATES];

            foreach (decode[code]) decode[code] = -1;
            file = $fopen(path, "r");
            if (file == 0)
                return refuse($sformatf("%s: state table missing", path));

            // Comment lines and blank lines are passed over
            while (good && $fgets(line, file) > 0) begin
                number++;
                text = stripped(line);
                if (text == "" || text[0] == "#")
                    continue;
                if (header)
                    good = read_line(text, $sformatf("%s:%0d", path, number));
                else if (text == HEADER)
                    header = 1'b1;
                else
                    good = refuse($sformatf("%s:%0d: header is not %s", path, number, HEADER));
            end
            $fclose(file);
            if (!good)
                return 1'b0;
            if (!header)
                return refuse($sformatf("%s: no header", path));

            // Every code once, every counter used
            foreach (used[state]) used[state] = 0;
            foreach (decode[code])
                if (decode[code] < 0)
                    missing = {missing, " ", code_text(4'(code))};
                else
                    used[decode[code]]++;
            if (missing != "")
                return refuse($sformatf("%s: codes missing:%s", path, missing));
            foreach (used[state])
                if (used[state] == 0)
                    return refuse($sformatf("%s: no code advances count_%s", path, NAMES[state]));
            return 1'b1;
        endfunction

        // The turn-th code that advances the state, counted from zero
        function logic [3:0] code_of(int state, int turn);
            int found = 0;
            for (int code = 0; code < CODES; code++)
                if (decode[code] == state) begin
                    if (found == turn)
                        return 4'(code);
                    found++;
                end
            return 4'b0000;
        endfunction

        function int codes_of(int state);
            int found = 0;
            foreach (decode[code])
                if (decode[code] == state)
                    found++;
            return found;
        endfunction

    endclass

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // One clock cycle, from just after a rising edge to the next. rst_n moves
    // offset thousandths of a period after the opening edge.
    typedef struct packed {
        logic [3:0] code;
        logic       clear;
        logic       move;
        logic       level;
        logic [9:0] offset;
    } Step;

    class Stream;

        localparam logic [3:0] PLUS_PLUS = 4'b0101;
        localparam int         LEAD      = 8;
        localparam int         HELD      = 3;
        localparam int         WRAPPED   = 300;

        Step       steps [$];
        bit [31:0] state;
        StateTable state_table;

        function new(StateTable state_table, int seed);
            this.state_table = state_table;
            state            = seed == 0 ? 32'd1 : 32'(seed);
        endfunction

        // xorshift32, so the stream does not depend on the simulator's generator
        function logic [3:0] random_code();
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            return state[7:4];
        endfunction

        function void add(logic [3:0] code, bit clear = 1'b0);
            steps.push_back('{code: code, clear: clear, move: 1'b0, level: 1'b0, offset: 10'd0});
        endfunction

        function void add_random(int count, bit clear = 1'b0);
            repeat (count)
                add(random_code(), clear);
        endfunction

        // offset lies strictly inside the cycle, never on an edge
        function void add_reset(logic [3:0] code, bit clear, bit level, int offset);
            steps.push_back('{code: code, clear: clear, move: 1'b1, level: level,
                              offset: 10'(offset)});
        endfunction

        function void assert_reset(int offset, int held, bit clear = 1'b0);
            add_reset(random_code(), clear, 1'b0, offset);
            add_random(held - 1, clear);
        endfunction

        // x = y = +1 from the first edge after the release, so the first
        // counts land in count_pp and a false (0, 0) stands out. clear is
        // high for the first cleared edges.
        function void release_reset(int offset, int lead = LEAD, int cleared = 0);
            add_reset(PLUS_PLUS, cleared > 0, 1'b1, offset);
            for (int index = 1; index < lead; index++)
                add(PLUS_PLUS, index < cleared);
        endfunction

        // The driver holds reset for one edge before the first step
        function void power_on(int offset);
            add_random(HELD - 1);
            release_reset(offset);
        endfunction

        // --------------------------------------------------------------------
        // Runs
        // --------------------------------------------------------------------

        // Every code counted alone and in turn, both codes of each zero among them
        function void states();
            power_on(75);
            for (int code = 0; code < CODES; code++) begin
                repeat (3) add(4'(code));
                add(PLUS_PLUS);
            end
            for (int turn = 0; turn < 40; turn++)
                for (int code = 0; code < CODES; code++)
                    add(4'((code * 7 + turn) % CODES));
        endfunction

        // Each counter past its wrap in turn, then a clear
        function void wrap();
            power_on(975);
            for (int state = 0; state < STATES; state++)
                for (int turn = 0; turn < WRAPPED; turn++)
                    add(state_table.code_of(state, turn % state_table.codes_of(state)));
            add(random_code(), 1'b1);
            add_random(8);
        endfunction

        // Release at five offsets and assertion at four, each mid-stream
        function void reset();
            power_on(75);
            add_random(40);
            assert_reset(675, 2);
            release_reset(975);
            add_random(40);
            assert_reset(375, 1);
            release_reset(25);
            add_random(40);
            assert_reset(125, 2);
            release_reset(225);
            add_random(40);
            assert_reset(825, 3);
            release_reset(625);
            add_random(40);
        endfunction

        // Reset asserted again one, two and three edges after a release:
        // before the synchroniser lets go, before the first sample is
        // registered and before it is counted
        function void early_reset();
            power_on(225);
            add_random(30);
            assert_reset(375, 2);
            release_reset(125, 1);
            assert_reset(625, 2);
            release_reset(625, 2);
            assert_reset(375, 2);
            release_reset(875, 3);
            assert_reset(125, 2);
            release_reset(25);
            add_random(30);
            assert_reset(375, 1);
            release_reset(975);
            add_random(30);
        endfunction

        // Clear for one and for several cycles mid-stream, and held across
        // a release up to and past the first counting edge
        function void clears();
            power_on(75);
            add_random(100);
            add(random_code(), 1'b1);
            add_random(60);
            add_random(3, 1'b1);
            add_random(60);
            for (int cleared = 1; cleared <= 5; cleared++) begin
                assert_reset(375, 2, 1'b1);
                release_reset(100 + 150 * cleared, LEAD, cleared + 1);
                add_random(40);
                add(random_code(), 1'b1);
                add_random(20);
            end
        endfunction

        // Random codes at the clock's period
        function void workload();
            power_on(75);
            add_random(WORKLOAD_CYCLES);
        endfunction

        function bit build(string test);
            case (test)
                "states":      states();
                "wrap":        wrap();
                "reset":       reset();
                "early_reset": early_reset();
                "clear":       clears();
                "workload":    workload();
                default:       return 1'b0;
            endcase
            return 1'b1;
        endfunction

    endclass

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       clear  = 1'b0;
    logic       x_sign = 1'b0;
    logic       x_mag  = 1'b0;
    logic       y_sign = 1'b0;
    logic       y_mag  = 1'b0;
    wire        p_sign;
    wire        p_mag;
    wire  [7:0] count_pp, count_p0, count_pm;
    wire  [7:0] count_0p, count_00, count_0m;
    wire  [7:0] count_mp, count_m0, count_mm;

    // Spare outputs of lag_top. Every spare input is tied low, so each port
    // holds one level, and a fault on a tie shows there alone.
`ifdef LAG_ALONE
    localparam int SPARE_PORTS = 0;
`else
    localparam int SPARE_PORTS = 12;
`endif
    localparam string SPARE_NAMES [12] = '{
        "spare_inv_1_y",  "spare_inv_2_y",  "spare_inv_4_y",    "spare_nand2_1_y",
        "spare_nor2_1_y", "spare_xor2_1_x", "spare_buf_1_x",    "spare_buf_2_x",
        "spare_buf_4_x",  "spare_buf_8_x",  "spare_tiehi_l_hi", "spare_tielo_l_lo"};

    // High at the inverters, NAND, NOR and tiehi, low at the others
    localparam logic [11:0] SPARE_LEVELS = 12'b0100_0001_1111;
    wire [11:0] spares;

    // Ports of the same name join the bench's signals
`ifdef LAG_ALONE
    lag dut (.*);
`else
    lag_top dut (
        .*,
        .spare_inv_1_y    (spares[0]),
        .spare_inv_2_y    (spares[1]),
        .spare_inv_4_y    (spares[2]),
        .spare_nand2_1_y  (spares[3]),
        .spare_nor2_1_y   (spares[4]),
        .spare_xor2_1_x   (spares[5]),
        .spare_buf_1_x    (spares[6]),
        .spare_buf_2_x    (spares[7]),
        .spare_buf_4_x    (spares[8]),
        .spare_buf_8_x    (spares[9]),
        .spare_tiehi_l_hi (spares[10]),
        .spare_tielo_l_lo (spares[11])
    );
`endif

    // Counters in state order
    wire [7:0] observed [STATES];

    assign observed[0] = count_pp;
    assign observed[1] = count_p0;
    assign observed[2] = count_pm;
    assign observed[3] = count_0p;
    assign observed[4] = count_00;
    assign observed[5] = count_0m;
    assign observed[6] = count_mp;
    assign observed[7] = count_m0;
    assign observed[8] = count_mm;

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // rst_n clears the two synchroniser stages at once and, through the
    // second, every other register. After the release the first edge sets
    // the first stage, the second passes it on, and the third registers the
    // first sample and sets valid, so the fourth counts it.
    StateTable  state_table;
    bit         model_meta;
    bit         model_sync;
    bit         model_valid;
    logic [3:0] model_code;
    bit         model_p_sign;
    bit         model_p_mag;
    int         model_count [STATES];

    function automatic void model_reset();
        model_meta   = 1'b0;
        model_sync   = 1'b0;
        model_valid  = 1'b0;
        model_code   = 4'b0000;
        model_p_sign = 1'b0;
        model_p_mag  = 1'b0;
        foreach (model_count[state]) model_count[state] = 0;
    endfunction

    function automatic void model_edge(logic [3:0] code, bit clear_level);
        int state;
        if (!rst_n)
            return;
        if (model_sync) begin
            state = state_table.decode[model_code];
            if (clear_level)
                foreach (model_count[index]) model_count[index] = 0;
            else if (model_valid)
                model_count[state] = (model_count[state] + 1) % MODULUS;
            model_code   = code;
            model_p_sign = code[3] ^ code[1];
            model_p_mag  = code[2] & code[0];
            model_valid  = 1'b1;
        end
        model_sync = model_meta;
        model_meta = 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    real   period  = 4.0;
    string test    = "";
    string source  = TABLE;
    int    seed    = SEED;
    int    failed  = 0;
    int    cycles  = 0;
    int    checks  = 0;
    bit    judging = 1'b0;

    function automatic void fail(string reason);
        $display("BENCH FAIL %s", reason);
        failed++;
    endfunction

    // Every counter, the product and the spare levels. A mismatch ends the
    // run after all of this checkpoint's mismatches are printed.
    function automatic void compare();
        checks++;
        for (int state = 0; state < STATES; state++)
            if (observed[state] !== 8'(model_count[state]))
                fail($sformatf("count_%s = %0d, expected %0d at cycle %0d (test=%s)",
                               NAMES[state], observed[state], model_count[state], cycles, test));
        if (p_sign !== model_p_sign)
            fail($sformatf("p_sign = %0b, expected %0b at cycle %0d (test=%s)",
                           p_sign, model_p_sign, cycles, test));
        if (p_mag !== model_p_mag)
            fail($sformatf("p_mag = %0b, expected %0b at cycle %0d (test=%s)",
                           p_mag, model_p_mag, cycles, test));
        for (int spare = 0; spare < SPARE_PORTS; spare++)
            if (spares[spare] !== SPARE_LEVELS[spare])
                fail($sformatf("%s = %0b, expected %0b at cycle %0d (test=%s)",
                               SPARE_NAMES[spare], spares[spare], SPARE_LEVELS[spare],
                               cycles, test));
        if (failed > 0)
            $finish(0);
    endfunction

    // ------------------------------------------------------------------------
    // Driver
    // ------------------------------------------------------------------------

    // The design's inputs change at the falling edge, half a period from the
    // edge that samples them, as the netlists are simulated without delay.
    task automatic cycle(Step step);
        fork
            if (step.move) begin
                #(step.offset * period / 1000.0);
                if (rst_n && !step.level)
                    model_reset();
                rst_n = step.level;
            end
            begin
                @(negedge clk);
                if (judging)
                    compare();
                {x_sign, x_mag, y_sign, y_mag} = step.code;
                clear = step.clear;
            end
        join
        @(posedge clk);
        model_edge(step.code, step.clear);
        cycles++;
    endtask

    // rst_n is high at time zero and falls before the first edge, so the
    // reset acts even on registers that start at random values. Judging
    // starts once a clock edge has passed in reset.
    task automatic drive(Stream stream);
        @(posedge clk);
        #(period / 4);
        model_reset();
        rst_n = 1'b0;
        @(posedge clk);
        model_edge(4'b0000, 1'b0);
        cycles++;
        judging = 1'b1;

        foreach (stream.steps[index])
            cycle(stream.steps[index]);

        // Last checkpoint
        @(negedge clk);
        compare();
    endtask

    // ------------------------------------------------------------------------
    // Main
    // ------------------------------------------------------------------------

    initial begin
        Stream stream;

        void'($value$plusargs("period_ns=%f", period));
        void'($value$plusargs("test=%s", test));
        void'($value$plusargs("table=%s", source));
        void'($value$plusargs("seed=%d", seed));

        state_table = new();
        stream      = new(state_table, seed);
        if (!(period > 0.0))
            fail($sformatf("period_ns %f is not positive", period));
        else if (!state_table.read(source))
            fail(state_table.reason);
        else if (!stream.build(test))
            fail($sformatf("unknown test '%s'", test));

        if (failed == 0) begin
            fork
                forever #(period / 2) clk = ~clk;
                begin
                    #(WATCHDOG_CYCLES * period);
                    fail($sformatf("watchdog at %0d periods (test=%s)", WATCHDOG_CYCLES, test));
                    $finish(0);
                end
            join_none
            drive(stream);
        end

        if (failed == 0) begin
            $display("FIGURE cycles %0d", cycles);
            $display("lag_tb: test=%s %0d cycles, %0d checkpoints, seed %0d",
                     test, cycles, checks, seed);
            $display("BENCH PASS");
        end
        $finish(0);
    end

endmodule
