CONFIG := signoff/portis.toml

.PHONY: all typ test signoff clean

all: cosim

# whole circuit at typical: trim search through d_cosim, then sel toggled with the tone
typ: cosim extract
	signoff sim $(CONFIG) system --corner typ
	signoff sim $(CONFIG) sparam --corner typ

test: cosim extract
	bash tests/run

signoff: cosim extract
	signoff run $(CONFIG)

clean:
	rm -rf build

include rtl/Makefile.inc
include benches/Makefile.inc
include layout/Makefile.inc
