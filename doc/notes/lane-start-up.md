# Lane: start from the operating point

The lane decks first ramped vdd from 0 V with every node at 0 V (ngspice `uic`), which is closest
to a power-up. The ring then stopped after four cycles and stayed still for the 30 ns of the search
run: its swing loop, whose 2 pF pole sets the load gate, had not come up, and the ring sat at a
balanced point. From the DC operating point the same deck oscillated at once.

Every lane deck now starts from the operating point with vdd on. The ring leaves its balanced point
within a few cycles, and the swing loop settles in about 20 ns, so the ring search measures from
22 ns and the lane's 200 settling symbols (160 ns) cover it. Start-up from a supply ramp is not
shown by any bench yet.
