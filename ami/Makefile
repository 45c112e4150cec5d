# ============================================================================
# Makefile  IBIS-AMI shared library of the receiver slice
# ============================================================================

CXX      ?= g++
CXXFLAGS ?= -O2
BUILD    ?= ../build/ami

LIBRARY  := $(BUILD)/librx_ami.so

.PHONY: all clean

all: $(LIBRARY)

# The library goes to board teams' simulators, so it is built for any x86-64,
# carries its own C++ runtime and exports the three AMI functions alone.
$(LIBRARY): rx_ami.cpp rx_ami.map
	@mkdir -p $(BUILD)
	$(CXX) -std=c++17 $(CXXFLAGS) -fPIC -shared -fvisibility=hidden -Wall -Wextra -Werror \
	  -static-libstdc++ -static-libgcc -Wl,--version-script=rx_ami.map -o $@ $<

clean:
	rm -f $(LIBRARY)
