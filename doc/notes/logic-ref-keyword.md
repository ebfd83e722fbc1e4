# The REF port is a keyword in SystemVerilog

The core's clock port is named `ref` to match the block's port list, but `ref`
is a port direction in SystemVerilog. Icarus in `-g2012` mode stops at the port
list with a syntax error, and every other SystemVerilog front end does the same.

We declare the port as the escaped identifier `\ref ` (the trailing space ends
the name). Its name in the hierarchy stays `ref`, so cocotb reaches it as
`dut.ref`, and Yosys through `read_slang` writes it as `\ref ` in the netlist.
Icarus 12 and 13, Verilator's lint and Yosys accept it.

Any later RTL file that instantiates the core, and any constraint that names the
port, must use the same escaped form.
