# Logic: table parameters that Icarus 13 cannot read

The coarse and gain tables were first written as unpacked array parameters (localparam logic [1:0] COARSE_TABLE [16][5] = '{...}). Icarus 13 stops on them with "sorry: unpacked array parameters are not supported yet", and on the packed form (logic [0:15][0:4][1:0]) with "sorry: packed array parameters are not supported yet". read_slang in Yosys accepts both.

The tables are now one-dimensional packed vectors with ascending bit numbers, written as a concatenation in row order, one row a line, and indexed as NAME[(row * 5 + column) * WIDTH +: WIDTH]. Icarus and Yosys read this form, and the RTL tests parse it the same way as the model does. Icarus also needs -I rtl to find the include file, since it does not search the including file's folder.
