"""wiscell: SRAM leaf cells for SKY130"""
