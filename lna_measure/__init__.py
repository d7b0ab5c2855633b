from lna_measure.table import MeasureError, read_table
