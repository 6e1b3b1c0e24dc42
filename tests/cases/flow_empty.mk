# a stand-in for the ORFS Makefile whose flow ends without error and writes nothing

all:
	@true

print-%:
	@echo "$*: /nowhere/$*"
