#------------------------------------------------------------------------------
# Makefile   Build, layout and sign-off of gomlink
#------------------------------------------------------------------------------
SHELL := /bin/bash
CONFIG ?= signoff/gomlink.toml
BENCH ?= link
CORNER ?= tt

.PHONY: all link test unit signoff sim logic-sweep skew datasheet-plots clean
all: rtl layout

include rtl/build.mk
include layout/layout.mk
include crossings/crossings.mk

#----- while designing --------------------------------------------------------
link: rtl layout
	signoff sim $(CONFIG) link --corner tt --at skew_ps=0

sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

#----- long records on the model ----------------------------------------------
logic-sweep:
	sh bench/logic/sweep.sh

#----- clock skew between the ends --------------------------------------------
# 14 link runs on 2 cores, about 45 minutes
skew: rtl layout
	sh bench/skew.sh

#----- datasheet plots --------------------------------------------------------
# RUN is a sign-off run folder, SOURCE the name of that run printed on each plot
VENV ?= build/venv

$(VENV)/matplotlib.stamp:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q matplotlib
	touch $@

datasheet-plots: $(VENV)/matplotlib.stamp
	@test -n "$(RUN)" -a -n "$(SOURCE)" || \
	  { echo 'datasheet-plots: give RUN=<run folder> and SOURCE="<run name>"'; exit 1; }
	$(VENV)/bin/python doc/plots/datasheet_plots.py $(RUN) --run "$(SOURCE)"

#----- tests and sign-off -----------------------------------------------------
unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

test: rtl layout unit
	@set -e ; for cfg in signoff/*.toml ; do \
	  case $$cfg in *.limits.toml) continue ;; esac ; \
	  echo "== signoff run $$cfg" ; signoff run $$cfg ; done
	@echo "== signoff/pending (open rows)" ; cat signoff/pending

clean:
	rm -rf build
