"""Product code of the fracresidue_sar converter."""
