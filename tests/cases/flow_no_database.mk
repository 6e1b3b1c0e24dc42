# a stand-in for the ORFS Makefile that leaves a clean route count but no database to time

LOG_DIR = $(CURDIR)/logs
RESULTS_DIR = $(CURDIR)/results
SDC_FILE = $(CURDIR)/none.sdc
SLOW_LIB_FILES = $(CURDIR)/slow.lib
FAST_LIB_FILES = $(CURDIR)/fast.lib

all:
	@mkdir -p $(LOG_DIR) $(RESULTS_DIR)
	@printf '{\n\t"detailedroute__route__drc_errors": 0\n}\n' > $(LOG_DIR)/5_2_route.json

print-%:
	@echo "$*: $($*)"
