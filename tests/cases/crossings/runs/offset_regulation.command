signoff sim config.toml --schematic regulation --corner slow_cold --samples 3 -j 2 --out runs/offset_regulation
