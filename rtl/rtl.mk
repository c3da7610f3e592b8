# ==============================================================================
# rtl.mk  build rules of the logic and its benches
# ==============================================================================

.PHONY: logic-build logic-lint logic-synth

LOGIC_BUILD      := build/logic
LOGIC_VERILATED  := $(LOGIC_BUILD)/verilated
LOGIC_PACKAGE    := rtl/gisdq_logic_pkg.sv
LOGIC_SOURCES    := $(LOGIC_PACKAGE) $(filter-out $(LOGIC_PACKAGE),$(sort $(wildcard rtl/*.sv)))
LOGIC_HARNESS    := rtl/bench/logic_harness.sv
LOGIC_BENCH_CPP  := $(sort $(wildcard rtl/bench/cases_*.cpp)) rtl/bench/logic_bench.cpp

VERILATOR        ?= verilator
IVERILOG         ?= iverilog
YOSYS            ?= yosys
VERILATOR_ROOT   := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

# Model core archive, from model/model.mk
LOGIC_MODEL_LIBRARY ?= $(MODEL_LIBRARY)
LOGIC_MODEL_INCLUDE ?= model

# Generic code generation only, because gcc 12.2 miscompiles host tuning on some hosts
LOGIC_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd -isystem $(LOGIC_VERILATED) \
                  -Irtl/bench -I$(LOGIC_MODEL_INCLUDE)

logic-build: $(LOGIC_BUILD)/logic_bench $(LOGIC_BUILD)/train $(LOGIC_BUILD)/reset_test.vvp

# ------------------------------------------------------------------------------
# Verilated harness, shared by the bench and the trainer
# ------------------------------------------------------------------------------

$(LOGIC_VERILATED)/Vlogic_harness__ALL.a: $(LOGIC_SOURCES) $(LOGIC_HARNESS)
	rm -rf $(LOGIC_VERILATED)
	mkdir -p $(LOGIC_VERILATED)
	$(VERILATOR) --cc --Mdir $(LOGIC_VERILATED) --top-module logic_harness -Wall \
	  -Wno-PINCONNECTEMPTY -O3 $(LOGIC_SOURCES) $(LOGIC_HARNESS)
	$(MAKE) -C $(LOGIC_VERILATED) -f Vlogic_harness.mk Vlogic_harness__ALL.a libverilated.a

$(LOGIC_VERILATED)/libverilated.a: $(LOGIC_VERILATED)/Vlogic_harness__ALL.a ;

# The DPI glue is compiled against the prototypes that Verilator wrote, so a
# type that differs from the import is a compile error.
$(LOGIC_BUILD)/dpi.o: model/dpi.cpp $(wildcard model/*.h) $(LOGIC_VERILATED)/Vlogic_harness__ALL.a
	$(CXX) $(LOGIC_CXXFLAGS) -include $(LOGIC_VERILATED)/Vlogic_harness__Dpi.h -c $< -o $@

$(LOGIC_BUILD)/%.o: rtl/bench/%.cpp rtl/bench/logic_rig.h rtl/bench/bench_cases.h $(wildcard model/*.h) \
                    $(LOGIC_VERILATED)/Vlogic_harness__ALL.a
	$(CXX) $(LOGIC_CXXFLAGS) -c $< -o $@

LOGIC_LINK := $(LOGIC_BUILD)/logic_rig.o $(LOGIC_BUILD)/dpi.o \
              $(LOGIC_VERILATED)/Vlogic_harness__ALL.a $(LOGIC_VERILATED)/libverilated.a

$(LOGIC_BUILD)/logic_bench: $(patsubst rtl/bench/%.cpp,$(LOGIC_BUILD)/%.o,$(LOGIC_BENCH_CPP)) \
                            $(LOGIC_LINK) $(LOGIC_MODEL_LIBRARY)
	$(CXX) -o $@ $^ -pthread

$(LOGIC_BUILD)/train: $(LOGIC_BUILD)/train.o $(LOGIC_LINK) $(LOGIC_MODEL_LIBRARY)
	$(CXX) -o $@ $^ -pthread

# ------------------------------------------------------------------------------
# Icarus reset test, the top without DPI
# ------------------------------------------------------------------------------

$(LOGIC_BUILD)/reset_test.vvp: $(LOGIC_SOURCES) rtl/bench/reset_test.sv
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -o $@ $(LOGIC_SOURCES) rtl/bench/reset_test.sv

# ------------------------------------------------------------------------------
# Lint and synthesis check
# ------------------------------------------------------------------------------

logic-lint:
	$(VERILATOR) --lint-only -Wall -Wno-PINCONNECTEMPTY --top-module gisdq_logic $(LOGIC_SOURCES)

# Fails on any latch; prints the generic cell count
logic-synth:
	@mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -l $(LOGIC_BUILD)/synth.log -p "read_slang $(LOGIC_SOURCES) --top gisdq_logic; \
	  synth -top gisdq_logic; check -assert; select -assert-none t:\$$*latch*; stat" > /dev/null
	@grep -E "^ +[0-9]+ cells$$" $(LOGIC_BUILD)/synth.log | tail -1
