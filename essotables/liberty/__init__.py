"""Liberty libraries and Verilog models"""
