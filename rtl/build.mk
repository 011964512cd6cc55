# rtl/build.mk: the calibration logic as a shared library for ngspice's d_cosim.
# Included by the top Makefile and run from the project's root; output only under build/cosim/.
#
#   make rtl        builds build/cosim/gl_cal_cosim.so (Verilator, through ngspice's vlnggen script)
#
# vlnggen names the library after the first argument that ends in ".v" (a ".sv" file gives the default
# name verilated.so), and works in the current folder. So the build runs in build/cosim/ and hands
# Verilator the wrapper through a link named gl_cal_cosim.v; Verilator reads every file as
# SystemVerilog. The Verilated module has the wrapper's two ports, din[10:0] and dout[11:0].
# A failed Verilator or compiler run leaves no library, and vlnggen's own exit status is not trusted:
# the recipe checks that the library exists. Two build jobs; no target-specific CPU flags.

GL_CAL_COSIM_DIR := build/cosim
GL_CAL_COSIM_LIB := $(GL_CAL_COSIM_DIR)/gl_cal_cosim.so
GL_CAL_RTL       := rtl/gl_cal_cosim.sv rtl/gl_cal.sv

.PHONY: rtl
rtl: $(GL_CAL_COSIM_LIB)

$(GL_CAL_COSIM_LIB): $(GL_CAL_RTL) rtl/build.mk
	rm -rf $(GL_CAL_COSIM_DIR)/gl_cal_cosim_obj_dir $@
	mkdir -p $(GL_CAL_COSIM_DIR)
	ln -sf ../../rtl/gl_cal_cosim.sv $(GL_CAL_COSIM_DIR)/gl_cal_cosim.v
	cd $(GL_CAL_COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module gl_cal_cosim \
	  gl_cal_cosim.v ../../rtl/gl_cal.sv > vlnggen.log 2>&1 ; \
	  test -f gl_cal_cosim.so || { cat vlnggen.log ; echo "rtl: vlnggen made no library" ; exit 1 ; }
