this is not a LEF file
