# OTTIS build and checks

CONFIG := signoff/ottis.toml
BENCHES := rx tx power power14 switching idle function
CORNER ?= tt

.PHONY: test typical signoff clean

# run the measurement tests
test:
	python3 -m pytest -v tests

# run every bench at one corner and print the table
typical:
	@for bench in $(BENCHES); do \
		echo "make: $$bench at $(CORNER)"; \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done
	@head -n 2 build/signoff/ottis.sim.rx/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/ottis.sim.$$bench/spec/table.md; done

# run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
