PDK_ROOT ?= /opt/pdk
export PDK_ROOT

BASE_PYTHON ?= python3.11
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/rnet16.toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC_TIMEOUT := 600
SOURCES := $(shell find punchgrid $(wildcard codes) -type f ! -path '*/__pycache__/*')

# post scripts of the benches call python3, which must be the one of the venv
SIGNOFF_RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $(CONFIG)

# magic log lines that fail a cell
define MAGIC_ERRORS
/couldn.t be read/ { unread = $$0; next }
unread && /^No such file or directory/ { next }
/^Creating new cell/ { unread = ""; next }
unread { print unread; found = 1; unread = "" }
/^Error|Unrecognized layer/ { print; found = 1 }
END { if (unread) { print unread; found = 1 }; exit found }
endef
export MAGIC_ERRORS

.PHONY: all test install render layout mag unit signoff clean
.DELETE_ON_ERROR:

all: signoff

# both steps always run, and each prints its minutes
test: layout
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; unit=$$?; \
	middle=$$(date +%s); $(SIGNOFF_RUN); verdict=$$?; end=$$(date +%s); \
	awk -v a=$$start -v b=$$middle -v c=$$end 'BEGIN { printf "minutes: unit tests %.1f, sign-off %.1f\n", (b - a) / 60, (c - b) / 60 }'; \
	test $$unit -eq 0 && test $$verdict -eq 0

install: $(VENV)/installed

# The project itself is not installed, because every command runs it from the
# project root with python -m. Only the pins of pyproject.toml go into the venv.
$(VENV)/installed: pyproject.toml
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -c 'import tomllib; print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"], sep="\n")' > $(VENV)/requirements.txt
	$(PYTHON) -m pip install --quiet --requirement $(VENV)/requirements.txt
	touch $@

render: build/render.stamp

build/render.stamp: $(VENV)/installed $(SOURCES)
	rm -rf build/spice build/tcl
	$(PYTHON) -m punchgrid.build
	touch $@

# the cells are known only once the scripts are rendered
layout: render
	@$(MAKE) --no-print-directory mag

mag: $(patsubst build/tcl/%.tcl,build/mag/%.mag,$(wildcard build/tcl/*.tcl))
	@test -n "$^" || { echo "no Magic scripts in build/tcl"; exit 1; }

# Magic exits with 0 after a Tcl error, so the log and the age of the .mag decide.
build/mag/%.mag: build/tcl/%.tcl
	@mkdir -p build/mag build/log/magic
	@echo "magic $*"
	@cd build/mag && timeout $(MAGIC_TIMEOUT) magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl \
		</dev/null >../log/magic/$*.log 2>&1 || { echo "$*: magic failed or ran past $(MAGIC_TIMEOUT) s, see build/log/magic/$*.log"; exit 1; }
	@awk "$$MAGIC_ERRORS" build/log/magic/$*.log || { echo "$*: errors in build/log/magic/$*.log"; exit 1; }
	@test $@ -nt $< || { echo "$*: magic wrote no new $@, see build/log/magic/$*.log"; exit 1; }

# the test arrays place the node ROM that its own script saves
build/mag/rnet16_rom_checker.mag build/mag/rnet16_rom_inverse.mag: build/mag/rnet16_rom.mag

unit: install
	$(PYTHON) -m pytest -q tests

signoff: layout
	$(SIGNOFF_RUN)

clean:
	rm -rf build
