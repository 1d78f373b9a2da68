Written by make crossed from build/crossed/spec/table.md (schematic, two mismatch samples).

