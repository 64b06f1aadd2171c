# KLayout's Python interpreter
import sys

print(f"{sys.base_prefix}/bin/python{sys.version_info.major}.{sys.version_info.minor}")
