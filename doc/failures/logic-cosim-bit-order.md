# d_cosim bit order

The first smoke run of hubal_cal under d_cosim never started a search and showed code 28 at the outputs. The wrapper vectors had been listed LSB first in the deck, but ivlng maps the first node of a list to the vector's MSB, so clk drove cmp and the outputs came out reversed. The deck now lists every vector MSB first (`[cmp cal_en rst_n clk]` and `[swp ... code0]`).
