# Test case: a module that does not parse
from pkg_b import (
