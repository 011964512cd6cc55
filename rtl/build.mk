# rtl/build.mk: the calibration logic as a shared library for ngspice's d_cosim.
# Included by the top Makefile and run from the project's root; output only under build/cosim/.
#
#   make rtl        builds build/cosim/gl_cal_cosim.so (Verilator, with the shim rtl/gl_cal_shim.cpp)
#
# Verilator builds the wrapper, gl_cal and the shim into one shared library: --exe with -shared links
# the shim's Cosim_setup in place of a main program. The shim includes ngspice's d_cosim interface
# headers (ngspice/cosim.h, ngspice/cmtypes.h) from the ngspice installation on PATH. A failed build
# leaves no library. Two build jobs; no target-specific CPU flags.

GL_CAL_COSIM_DIR := build/cosim
GL_CAL_COSIM_LIB := $(GL_CAL_COSIM_DIR)/gl_cal_cosim.so
GL_CAL_RTL       := rtl/gl_cal_cosim.sv rtl/gl_cal.sv rtl/gl_cal_shim.cpp
NGSPICE_COSIM_H  := $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/src)

.PHONY: rtl
rtl: $(GL_CAL_COSIM_LIB)

$(GL_CAL_COSIM_LIB): $(GL_CAL_RTL) rtl/build.mk
	rm -rf $(GL_CAL_COSIM_DIR)
	mkdir -p $(GL_CAL_COSIM_DIR)
	test -f $(NGSPICE_COSIM_H)/ngspice/cosim.h || { echo "rtl: ngspice's cosim.h not found under $(NGSPICE_COSIM_H)" ; exit 1 ; }
	verilator --cc --exe --build -j 2 --Mdir $(GL_CAL_COSIM_DIR)/obj --prefix Vlng \
	  --top-module gl_cal_cosim -CFLAGS "-fpic -I$(NGSPICE_COSIM_H)" -LDFLAGS -shared \
	  -o gl_cal_cosim.so $(abspath $(GL_CAL_RTL)) > $(GL_CAL_COSIM_DIR)/build.log 2>&1 ; \
	  test -f $(GL_CAL_COSIM_DIR)/obj/gl_cal_cosim.so || { cat $(GL_CAL_COSIM_DIR)/build.log ; echo "rtl: verilator made no library" ; exit 1 ; }
	cp $(GL_CAL_COSIM_DIR)/obj/gl_cal_cosim.so $@
