# MEASUREMENT CODE

.PHONY: measure-test

measure-test:
	python3 -m pytest -q tests/measure
