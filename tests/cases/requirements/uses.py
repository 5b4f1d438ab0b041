# ============================================================================
# uses.py    Imports of a known answer
# ============================================================================

import os
from xml.etree import ElementTree

import numpy as np

import helper


def late():
    from scipy import signal
    return signal, np, os, ElementTree, helper
