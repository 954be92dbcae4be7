RTL_SOURCES := rtl/arrimap_decoder.sv rtl/arrimap_sense.sv rtl/arrimap_control.sv rtl/arrimap_sorter.sv \
  rtl/arrimap_logic.sv rtl/arrimap_cosim.sv

build/rtl/arrimap_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s arrimap_cosim -o $@ $(RTL_SOURCES)
