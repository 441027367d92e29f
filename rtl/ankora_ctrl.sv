// Ankora control logic

module ankora_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        mode,
    input  logic        ready,
    input  logic        capture,
    input  logic [14:0] comp,
    output logic [14:0] sel,
    output logic [3:0]  dout,
    output logic [2:0]  br,
    output logic        rst,
    output logic        pd
);

    localparam int unsigned WakeAudio = 8;
    localparam int unsigned WakeEmg = 2;

    logic        arst_n;
    logic [1:0]  release_sync;
    logic [1:0]  mode_sync;
    logic        mode_latch;
    logic [3:0]  wake_count;
    logic        wake_done;
    logic        running;
    logic [14:0] captured;
    logic [3:0]  code;
    logic [3:0]  pointer;
    logic [4:0]  pointer_sum;
    logic        wrap;
    logic [3:0]  pointer_next;
    logic [14:0] from_pointer;
    logic [14:0] below_next;

    // Asynchronous reset from EN low or bias not ready
    assign arst_n = en & ready;
    assign pd = ~en;

    // Release the reset through two flip-flops
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) release_sync <= 2'b00;
        else release_sync <= {release_sync[0], 1'b1};
    end

    // Synchronise MODE
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) mode_sync <= 2'b00;
        else mode_sync <= {mode_sync[0], mode};
    end

    // Load the mode latch and restart the wake count on a mode change
    assign wake_done = wake_count == (mode_latch ? 4'(WakeAudio) : 4'(WakeEmg));

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) begin
            mode_latch <= 1'b0;
            wake_count <= 4'd0;
        end else if (!release_sync[1] || mode_sync[1] != mode_latch) begin
            mode_latch <= mode_sync[1];
            wake_count <= 4'd0;
        end else if (!wake_done) begin
            wake_count <= wake_count + 4'd1;
        end
    end

    // Hold the integrators in reset until the wake count is done
    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) running <= 1'b0;
        else running <= release_sync[1] && mode_sync[1] == mode_latch && wake_done;
    end

    assign rst = ~running;

    assign br = {3{mode_latch}};

    // Capture the comparator decisions while the strobe is high
    always_ff @(posedge capture or negedge arst_n) begin
        if (!arst_n) captured <= 15'd0;
        else captured <= comp;
    end

    // Count the captured code, bubbles included
    always_comb begin
        code = 4'd0;
        for (int i = 0; i < 15; i++) code = code + 4'(captured[i]);
    end

    assign dout = rst ? 4'd8 : code;

    // Advance the DWA pointer by the code, modulo 15
    assign pointer_sum = {1'b0, pointer} + {1'b0, code};
    assign wrap = pointer_sum >= 5'd15;
    assign pointer_next = wrap ? 4'(pointer_sum - 5'd15) : pointer_sum[3:0];

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) pointer <= 4'd0;
        else if (rst) pointer <= 4'd0;
        else pointer <= pointer_next;
    end

    // Select the units from the pointer up to the next pointer, modulo 15
    // A code with bubbles selects a block of as many units as DOUT counts.
    always_comb begin
        for (int i = 0; i < 15; i++) begin
            from_pointer[i] = 4'(i) >= pointer;
            below_next[i] = 4'(i) < pointer_next;
        end
    end

    assign sel = wrap ? from_pointer | below_next : from_pointer & below_next;

endmodule
