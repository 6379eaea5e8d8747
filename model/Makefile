ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build/model
VERILATOR ?= verilator
VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL       := $(addprefix $(ROOT)/,$(shell cat $(ROOT)/rtl/files.f))

CXX       ?= g++
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra -I. -I$(BUILD)/obj_pll_logic -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd
LDLIBS    := -pthread -latomic
PARAMS    ?= $(ROOT)/tests/cases/params_tt.txt

CORE      := params options stream tuning transfer loop release
LOGIC     := logic session
TESTS     := test_params test_transfer test_discriminator test_loop test_resonator

LOGIC_LIB := $(BUILD)/obj_pll_logic/Vpll_logic__ALL.a $(BUILD)/obj_pll_logic/libverilated.a
CHAIN_LIB := $(BUILD)/obj_chain/Vchain__ALL.a $(BUILD)/obj_chain/libverilated.a

core_objects  = $(addprefix $(BUILD)/,$(addsuffix .o,$(CORE)))
logic_objects = $(addprefix $(BUILD)/,$(addsuffix .o,$(LOGIC)))

.PHONY: all test clean
all: $(BUILD)/pllmodel $(BUILD)/logicbench

# VERILATED LOGIC
$(LOGIC_LIB) &: $(RTL)
	@mkdir -p $(BUILD)
	cd $(ROOT) && $(VERILATOR) --cc --build -j 2 -Wno-fatal -f rtl/files.f --top-module pll_logic \
	  --Mdir $(BUILD)/obj_pll_logic

# The self-test chain alone (sdfd_dec, cic2, bpf, env) for the resonator test.
$(CHAIN_LIB) &: $(RTL) tests/chain.sv
	@mkdir -p $(BUILD)
	cd $(ROOT) && $(VERILATOR) --cc --build -j 2 -Wno-fatal -f rtl/files.f model/tests/chain.sv \
	  --top-module chain --prefix Vchain --Mdir $(BUILD)/obj_chain

# OBJECTS
$(BUILD)/%.o: %.cpp $(wildcard *.hpp) | $(LOGIC_LIB)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tests/%.o: tests/%.cpp $(wildcard *.hpp) tests/check.hpp | $(LOGIC_LIB)
	@mkdir -p $(BUILD)/tests
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/tests/test_resonator.o $(BUILD)/tests/test_discriminator.o: $(BUILD)/tests/%.o: tests/%.cpp tests/check.hpp $(CHAIN_LIB)
	@mkdir -p $(BUILD)/tests
	$(CXX) $(CXXFLAGS) -I$(BUILD)/obj_chain -c $< -o $@

# PROGRAMS
$(BUILD)/pllmodel: $(BUILD)/main.o $(logic_objects) $(core_objects) $(LOGIC_LIB)
	$(CXX) $^ $(LDLIBS) -o $@

$(BUILD)/logicbench: $(BUILD)/logicbench.o $(logic_objects) $(core_objects) $(LOGIC_LIB)
	$(CXX) $^ $(LDLIBS) -o $@

$(BUILD)/tests/test_resonator $(BUILD)/tests/test_discriminator: $(BUILD)/tests/%: $(BUILD)/tests/%.o \
  $(core_objects) $(CHAIN_LIB)
	$(CXX) $^ $(LDLIBS) -o $@

$(BUILD)/tests/test_%: $(BUILD)/tests/test_%.o $(logic_objects) $(core_objects) $(LOGIC_LIB)
	$(CXX) $^ $(LDLIBS) -o $@

# TESTS
test: $(addprefix $(BUILD)/tests/,$(TESTS))
	@failed=0; for t in $^; do (cd $(ROOT) && $$t $(PARAMS)) || failed=1; done; \
	if [ $$failed -ne 0 ]; then echo "model tests: FAIL"; exit 1; fi; echo "model tests: PASS"

clean:
	rm -rf $(BUILD)
