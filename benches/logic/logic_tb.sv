// Ankora control logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real Period = 953.674;
    localparam real Half = Period / 2.0;
    localparam int  Units = 15;
    localparam int  EmgWake = 2;
    localparam int  AudioWake = 8;
    localparam int  RandomCycles = 3000;
    localparam int  ReportLimit = 20;

    typedef enum {None, EnFall, EnRise, ReadyFall, ReadyRise, ModeFlip} event_kind;

    logic        clk;
    logic        en;
    logic        mode;
    logic        ready;
    logic        capture;
    logic [14:0] comp;
    logic [14:0] sel;
    logic [3:0]  dout;
    logic [2:0]  br;
    logic        rst;
    logic        pd;

    ankora_ctrl dut (
        .clk(clk), .en(en), .mode(mode), .ready(ready), .capture(capture), .comp(comp),
        .sel(sel), .dout(dout), .br(br), .rst(rst), .pd(pd)
    );

    integer seed = 1515;
    int checks = 0;
    int failures = 0;
    int reset_checks = 0;
    int cycle = 0;

    // Reference model state
    int        model_age;
    bit [1:0]  model_mode_sync;
    bit        model_audio;
    int        model_wake_left;
    bit        model_running;
    bit [14:0] model_decisions;
    int        model_pointer;

    // Coverage
    int wraps = 0;
    int full_codes = 0;
    int empty_codes = 0;
    int bubbles = 0;
    int mode_rises = 0;
    int mode_falls = 0;
    int en_falls = 0;
    int ready_falls = 0;
    int emg_wakes = 0;
    int audio_wakes = 0;
    int wake_start = -1;
    string wake_cause;
    bit last_rst = 1'b1;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic int ones(input bit [14:0] word);
        int count = 0;
        foreach (word[i]) if (word[i]) count++;
        return count;
    endfunction

    function automatic int wake_cycles(input bit audio);
        return audio ? AudioWake : EmgWake;
    endfunction

    // Reference model
    function automatic bit reset_held();
        return !(en === 1'b1 && ready === 1'b1);
    endfunction

    task automatic model_clear();
        model_age = 0;
        model_mode_sync = 2'b00;
        model_audio = 1'b0;
        model_wake_left = EmgWake;
        model_running = 1'b0;
        model_decisions = '0;
        model_pointer = 0;
    endtask

    task automatic model_clock();
        bit released;
        bit settled;
        bit running_next;
        int code;

        if (reset_held()) begin
            model_clear();
            return;
        end

        released = model_age >= 2;
        settled = released && model_mode_sync[1] == model_audio;
        code = ones(model_decisions);

        if (model_running) begin
            if (model_pointer + code >= Units) wraps++;
            model_pointer = (model_pointer + code) % Units;
        end else begin
            model_pointer = 0;
        end

        running_next = settled && model_wake_left == 0;
        if (!settled) begin
            model_audio = model_mode_sync[1];
            model_wake_left = wake_cycles(model_audio);
        end else if (model_wake_left > 0) begin
            model_wake_left--;
        end
        model_running = running_next;

        model_mode_sync = {model_mode_sync[0], mode};
        if (model_age < 2) model_age++;
    endtask

    task automatic model_capture();
        if (!reset_held()) model_decisions = comp;
    endtask

    function automatic bit [14:0] model_sel();
        bit [14:0] units = '0;
        for (int step = 0; step < ones(model_decisions); step++)
            units[(model_pointer + step) % Units] = 1'b1;
        return units;
    endfunction

    function automatic bit [3:0] model_dout();
        return model_running ? 4'(ones(model_decisions)) : 4'd8;
    endfunction

    // Compare every output with the model
    task automatic compare(input string where);
        bit [14:0] want_sel;
        bit [3:0]  want_dout;
        bit [2:0]  want_br;
        bit        want_rst;
        bit        want_pd;

        want_sel = model_sel();
        want_dout = model_dout();
        want_br = {3{model_audio}};
        want_rst = !model_running;
        want_pd = !en;

        // Reduce with XOR, since Icarus 13 takes $isunknown of a concatenation as true inside an if
        if ((^{sel, dout, br, rst, pd}) === 1'bx) begin
            failures++;
            if (failures <= ReportLimit)
                $display("logic_tb: unknown output at %t, cycle %0d (%s): sel %b dout %b br %b rst %b pd %b",
                         $realtime, cycle, where, sel, dout, br, rst, pd);
        end else if (sel !== want_sel || dout !== want_dout || br !== want_br
                     || rst !== want_rst || pd !== want_pd) begin
            failures++;
            if (failures <= ReportLimit)
                $display("logic_tb: mismatch at %t, cycle %0d (%s): sel %b, expected %b; dout %0d, expected %0d; br %b, expected %b; rst %b, expected %b; pd %b, expected %b",
                         $realtime, cycle, where, sel, want_sel, dout, want_dout, br, want_br,
                         rst, want_rst, pd, want_pd);
        end
    endtask

    // Check right after an asynchronous reset or release
    task automatic probe(input string where);
        #1;
        reset_checks++;
        compare(where);
    endtask

    task automatic start_wake(input string cause);
        wake_start = cycle;
        wake_cause = cause;
    endtask

    // Apply a pin change between clock edges
    task automatic apply(input event_kind kind);
        case (kind)
            EnFall: begin
                en = 1'b0;
                capture = 1'b0;
                en_falls++;
                model_clear();
                probe("EN falls");
            end
            EnRise: begin
                en = 1'b1;
                if (!reset_held()) start_wake("the reset released");
                probe("EN rises");
            end
            ReadyFall: begin
                ready = 1'b0;
                ready_falls++;
                model_clear();
                probe("READY falls");
            end
            ReadyRise: begin
                ready = 1'b1;
                if (!reset_held()) start_wake("the reset released");
                probe("READY rises");
            end
            ModeFlip: begin
                mode = !mode;
                if (mode) mode_rises++;
                else mode_falls++;
                if (!reset_held()) start_wake(mode ? "MODE rose" : "MODE fell");
                probe(mode ? "MODE rises" : "MODE falls");
            end
            default: ;
        endcase
    endtask

    // Draw a thermometer code, sometimes with a bubble
    function automatic bit [14:0] decisions();
        bit [14:0] word = '0;
        int level = draw(Units + 1);
        int spot;

        for (int i = 0; i < level; i++) word[i] = 1'b1;
        if (draw(8) == 0) begin
            if (draw(2) == 0 && level > 0 && level < Units) begin
                word[level - 1] = 1'b0;
                word[level] = 1'b1;
            end else begin
                spot = draw(Units);
                word[spot] = !word[spot];
            end
        end
        return word;
    endfunction

    // Record coverage from the outputs
    task automatic note_outputs();
        bit [14:0] word;

        if (last_rst && rst === 1'b0) begin
            if (br === 3'b111) audio_wakes++;
            else emg_wakes++;
            if (wake_start >= 0)
                $display("logic_tb: rst fell %0d CLK edges after %0s, %0s mode",
                         cycle - wake_start, wake_cause, br === 3'b111 ? "audio" : "EMG");
            wake_start = -1;
        end
        last_rst = rst === 1'b1;

        word = model_decisions;
        if (model_running) begin
            if (ones(word) == Units) full_codes++;
            if (ones(word) == 0) empty_codes++;
            if (word != (15'h7fff >> (Units - ones(word)))) bubbles++;
        end
    endtask

    // One CLK period, rising edge first, with a pin change in each half
    task automatic run_cycle(input event_kind early = None, input event_kind late = None);
        realtime start;
        real capture_delay;

        start = $realtime;
        capture_delay = 9.0 + draw(900) / 100.0;

        clk = 1'b1;
        model_clock();
        comp = 15'($random(seed));
        cycle++;
        #1 capture = 1'b0;
        #2 compare("after CLK rises");
        note_outputs();

        #(100 + draw(250)) apply(early);

        // Strobe the comparators, then capture 3 ns later
        #(start + Half - $realtime) clk = 1'b0;
        #(capture_delay - 3.0) comp = decisions();
        #3 if (en === 1'b1) begin
            capture = 1'b1;
            model_capture();
        end
        #3 compare("after capture");
        note_outputs();

        #(100 + draw(250)) apply(late);

        #(start + Period - 2.0 - $realtime) compare("before CLK rises");
        checks++;
        #(start + Period - $realtime);
    endtask

    task automatic run_cycles(input int count);
        repeat (count) run_cycle();
    endtask

    // Stimulus
    initial begin
        $timeformat(-9, 1, " ns", 1);
        void'($value$plusargs("seed=%d", seed));
        $display("logic_tb: seed %0d", seed);

        // Power up with EN and READY low
        // They are assigned here and not in their declarations, so that the asynchronous reset
        // sees a falling edge at time zero.
        clk = 1'b0;
        en = 1'b0;
        ready = 1'b0;
        mode = 1'b0;
        capture = 1'b0;
        comp = '0;
        model_clear();
        probe("time zero, EN low");
        #(Half - 1);

        $display("logic_tb: EN low from time zero");
        run_cycles(4);

        $display("logic_tb: EN rises, then READY, EMG wake");
        run_cycle(EnRise);
        run_cycles(3);
        run_cycle(None, ReadyRise);
        run_cycles(20);

        $display("logic_tb: MODE rises mid-run");
        run_cycle(ModeFlip);
        run_cycles(30);

        $display("logic_tb: MODE falls mid-run");
        run_cycle(None, ModeFlip);
        run_cycles(30);

        $display("logic_tb: MODE changes during the wake count");
        run_cycle(ModeFlip);
        run_cycles(6);
        run_cycle(None, ModeFlip);
        run_cycles(2);
        run_cycle(ModeFlip);
        run_cycles(20);

        $display("logic_tb: EN falls after the capture, rises a few cycles later");
        run_cycle(None, EnFall);
        run_cycles(3);
        run_cycle(EnRise);
        run_cycles(20);

        $display("logic_tb: EN falls before the capture, MODE changes while EN is low");
        run_cycle(EnFall);
        run_cycle(ModeFlip);
        run_cycle(None, EnRise);
        run_cycles(20);

        $display("logic_tb: READY drops for part of a cycle");
        run_cycle(ReadyFall, ReadyRise);
        run_cycles(20);

        $display("logic_tb: READY drops with EN, EN returns first");
        run_cycle(ReadyFall, EnFall);
        run_cycle(EnRise);
        run_cycles(2);
        run_cycle(None, ReadyRise);
        run_cycles(20);

        $display("logic_tb: %0d random cycles", RandomCycles);
        for (int count = 0; count < RandomCycles; count++) begin
            event_kind early;
            event_kind late;

            early = None;
            late = None;
            if (en !== 1'b1) begin
                if (draw(3) == 0) early = EnRise;
            end else if (ready !== 1'b1) begin
                if (draw(2) == 0) late = ReadyRise;
            end else begin
                case (draw(200))
                    0, 1: early = EnFall;
                    2: late = EnFall;
                    3: early = ReadyFall;
                    4: late = ReadyFall;
                    5, 6, 7, 8, 9: early = ModeFlip;
                    10, 11, 12, 13, 14: late = ModeFlip;
                    default: ;
                endcase
            end
            run_cycle(early, late);
        end

        // Fail on a coverage hole
        $display("logic_tb: coverage: wraps %0d, codes of 15 %0d, codes of 0 %0d, bubbles %0d",
                 wraps, full_codes, empty_codes, bubbles);
        $display("logic_tb: coverage: MODE rises %0d, falls %0d, EN falls %0d, READY falls %0d, wakes EMG %0d, audio %0d",
                 mode_rises, mode_falls, en_falls, ready_falls, emg_wakes, audio_wakes);
        if (wraps == 0 || full_codes == 0 || empty_codes == 0 || bubbles == 0
            || mode_rises < 2 || mode_falls < 2 || en_falls < 2 || ready_falls < 2
            || emg_wakes == 0 || audio_wakes == 0) begin
            failures++;
            $display("logic_tb: coverage hole");
        end

        $display("logic_tb: reset probes %0d", reset_checks);
        $display("logic_tb: checks %0d", checks);
        $display("logic_tb: failures %0d", failures);
        $display("logic_tb: finished");
        $finish;
    end

endmodule
