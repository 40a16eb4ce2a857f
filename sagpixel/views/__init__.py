"""Views of built cells: LEF abstract, symbol, datasheet."""
