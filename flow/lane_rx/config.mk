# lane_rx on ASAP7

BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/../..)

export DESIGN_NAME = lane_rx
include $(BLOCK_DIR)/../common.mk

export PRE_CTS_TCL = $(BLOCK_DIR)/pre_cts.tcl

# Floorplan and placement
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.50
