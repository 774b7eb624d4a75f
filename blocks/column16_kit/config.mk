# column16_kit: the same column from kit cells only (the comparison), for OpenROAD-flow-scripts
# on platform ihp-sg13g2.  Run it with `skerro block column16_kit [--tracks platform|techlef]`
# (skerro/flow/block.py).  The flow set-up is column16's, word for word (so the two
# columns are compared on one set-up); only the SDC is fetched from there too.
include $(SKERRO_BLOCK_DIR)/../column16/config.mk
export SDC_FILE = $(SKERRO_BLOCK_DIR)/../column16/column16.sdc
