// Combinational core of the Gratingtap decoder.
// Each sampled word holds about 32 ones and 32 zeros, circularly, and the rising-edge front is
// the bit j with word[j] = 0 and word[j+1] = 1 (the node that rose last). A three-bit majority
// filter first removes any lone bubble, so a bubble moves the front by one bit at most. The code
// is the stop front less the start front, modulo 64, and error is raised unless each filtered
// word has exactly one front.

`timescale 1ns/1ps
module gt_decoder_core (
    input  logic [63:0] start_word,
    input  logic [63:0] stop_word,
    output logic [5:0]  code,
    output logic        error
);

    function automatic logic [63:0] remove_bubbles(input logic [63:0] word);
        logic [63:0] filtered;
        for (int j = 0; j < 64; j++) begin
            logic below, above;
            below = word[(j + 63) % 64];
            above = word[(j + 1) % 64];
            filtered[j] = (below & word[j]) | (word[j] & above) | (below & above);
        end
        return filtered;
    endfunction

    // one-hot marks of 0 -> 1 steps, going up the word
    function automatic logic [63:0] fronts(input logic [63:0] word);
        logic [63:0] marks;
        for (int j = 0; j < 64; j++)
            marks[j] = ~word[j] & word[(j + 1) % 64];
        return marks;
    endfunction

    // position of a one-hot mark, and whether the marks were anything but one-hot
    function automatic logic [6:0] encode(input logic [63:0] marks);
        logic [5:0] position;
        logic       seen, several;
        position = '0;
        seen     = 1'b0;
        several  = 1'b0;
        for (int j = 0; j < 64; j++) begin
            if (marks[j]) position = position | 6'(j);
            several = several | (seen & marks[j]);
            seen    = seen | marks[j];
        end
        return {several | ~seen, position};
    endfunction

    logic [6:0] start_front, stop_front;

    assign start_front = encode(fronts(remove_bubbles(start_word)));
    assign stop_front  = encode(fronts(remove_bubbles(stop_word)));

    assign code  = stop_front[5:0] - start_front[5:0];
    assign error = start_front[6] | stop_front[6];

endmodule
