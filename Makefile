CONFIG := signoff/portis.toml

.PHONY: all typ test signoff clean

all: cosim

# whole circuit at typical: trim search through d_cosim, then sel toggled with the tone, then the
# S-parameters; ends with exit 0 where the circuit ran, missed rows printed with their reasons
typ: cosim extract
	bash benches/typ.sh

test: cosim extract
	bash tests/run

signoff: cosim extract
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/Makefile.inc
include benches/Makefile.inc
include layout/Makefile.inc
