# a stand-in for the ORFS Makefile whose flow stops with an error

all:
	@echo "stand-in: synthesis failed"
	@exit 2

print-%:
	@echo "$*: /nowhere/$*"
