"""Device tables, netlist generation and measurements for Daywur."""
