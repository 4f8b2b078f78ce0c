# Lane: ngspice's limit of 100 nodes on an instance

The first lane run after the repairs gave a slice that drew no current: every node of rx_slice sat
at 0.43 V and the supply carried only the 50 uA reference (tt, `build/lane/tt`, an op of the lane
deck). The new ports (pdtrim[3:0] and four range bits) had taken rx_slice from 96 to 104 ports, and
ngspice 45 connects only the first 100 nodes of an instance line and leaves the rest open without a
warning. vdd and vss were ports 103 and 104. A bias-only copy of rx_slice showed it directly: 99 and
100 ports work, 101 leaves the last port open (`build/lead/bisect`).

We split the level above in two: rx_slice keeps the front end, the edge path, the ring, the clocks
and the bias (47 ports), and a new rx_bank holds one bank's three slicers, their DACs, the decoder
and the demultiplexer (47 ports). The lane deck instantiates rx_slice and two rx_banks.
`tests/test_netlist_nodes.py` fails on any subcircuit with more than 100 ports and on any instance
line of the lane deck that carries more than 100 nodes or a count that differs from its subcircuit.
