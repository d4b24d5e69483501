// Select counter and one-hot decode of the column test port.
module test_ctrl (
    input  logic       TE,
    input  logic       SEL,
    output logic [7:0] EN
);

    // The count is held in Gray code, so every SEL edge changes a single flop
    // and the decode cannot pulse a third receptor onto the mux.
    logic [2:0] count;
    logic [2:0] index;
    logic [2:0] index_next;

    // GRAY TO BINARY
    assign index = {count[2], count[2] ^ count[1], count[2] ^ count[1] ^ count[0]};
    assign index_next = index + 3'd1;

    // COUNTER, TE IS THE ACTIVE-LOW RESET
    always_ff @(posedge SEL or negedge TE) begin
        if (!TE) count <= 3'd0;
        else     count <= index_next ^ (index_next >> 1);
    end

    // ONE-HOT DECODE
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            EN[i] = TE && (count == 3'(i ^ (i >> 1)));
        end
    end

endmodule
