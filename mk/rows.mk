#------------------------------------------------------------------------------
# rows.mk   the datasheet's table of rows from a sign-off run
#------------------------------------------------------------------------------

# values.csv of the sign-off run, and the run's name for the table's first line,
# for example: make rows-table ROWS_RUN=".ci/run on a clean clone of 3f975b5"
ROWS_VALUES ?= build/signoff/hohmdll/spec/values.csv

.PHONY: rows-table
rows-table: measure/rows_table.py signoff/hohmdll.limits.toml signoff/hohmdll.toml
	@test -n "$(ROWS_RUN)" || { echo "rows-table: name the run with ROWS_RUN=..."; exit 1; }
	$(PYTHON) -m measure.rows_table $(ROWS_VALUES) --config signoff/hohmdll.limits.toml \
	    --config signoff/hohmdll.toml --run "$(ROWS_RUN)" --out doc/rows_table.rst
