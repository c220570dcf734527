"""Characterization: NLDM timing, power, pin capacitance and leakage of the cells, and the Liberty views.

* model.py     the arc model (Arc), the CellSpec, function tables from the Verilog model (iverilog),
               sensitised arcs, the Liberty function string (a family record's `arcs=` provider gives the
               arcs of cells whose model is not combinational; dynamic cells: providers.py)
* specs.py     CellSpecs of the library's cells (extracted RC netlist) and of kit cells
* engine.py    one (cell, corner) in ONE ngspice session: models loaded once, alterparam + reset sweeps
* run.py       many (cell, corner) in parallel processes; characterize_library() writes views/*.lib
* liberty.py   the Liberty writer (merging arcs into timing groups, worst case)
* libparse.py  a small Liberty reader
* resim.py     independent re-simulation of one seeded table point per cell (ngspice executable, .meas)
* sta.py       OpenSTA smoke run
* providers.py the dynamic families' arcs (evaluate / precharge under the precharge protocol), dont_use
* dyncheck.py  dynamic cells: Liberty cell vs its spec; evaluate arc vs sim.dynamic's bench on the same netlist
* kit.py       accuracy against the kit (python -m etchsizer.char.kit -> reports/char_accuracy.md)

Command line: python -m etchsizer char [cells] [-j N] [--corners tt,ss] [--views DIR] [--bench]
"""
