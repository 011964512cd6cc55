# gomlink: the only entry point.
#   make link       the whole link at typical (schematic, logic in the loop): errors, latency, power, wake-up
#   make test       the project's own tests, then signoff run on each configuration in signoff/
#   make rtl        the calibration logic as a library for ngspice's d_cosim
#   make sim BENCH=trim CORNER=ss_cold   one bench at one corner while designing
SHELL := /bin/bash
CONFIG ?= signoff/gomlink.toml
BENCH ?= link
CORNER ?= tt

.PHONY: all link test unit signoff sim clean
all: rtl

include rtl/build.mk

link: rtl
	signoff sim $(CONFIG) link --corner tt

sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

test: rtl unit
	@set -e ; for cfg in signoff/*.toml ; do \
	  case $$cfg in *.limits.toml) continue ;; esac ; \
	  echo "== signoff run $$cfg" ; signoff run $$cfg ; done
	@echo "== signoff/pending (open rows)" ; cat signoff/pending

clean:
	rm -rf build
