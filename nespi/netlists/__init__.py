"""Hdl21 netlists of the primitives, run in .venv-hdl21."""
