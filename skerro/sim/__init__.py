"""Simulation of extracted cells with ngspice and the kit's models.

corners   CORNERS (typ/slow/fast = the kit's Liberty corners), run directories
          with the kit .spiceinit (PDK fixed, one thread), model lines, ngspice runner
vectors   the vectors (skerro.verilog.standard_vectors plus measurement vectors),
          the Verilog model's outputs, hold flags, stated reduced swings
bench     the deck: kit sg13g2_buf_1 drivers, output load, one transient per corner
measure   logic at 10 %/90 %, hold windows, 50 % delays, 20-80 % slews, energy
run       simulate() for cells x corners in parallel, the per-corner table
plot      PNG waveforms under build/sim/<cell>/
raw       ngspice raw-file reader
"""
