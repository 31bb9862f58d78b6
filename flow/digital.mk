FLOW_FOLDER := $(abspath $(dir $(DESIGN_CONFIG)))
include $(FLOW_FOLDER)/config.mk

# the digital top, the controller with the decimation filter, on the controller's settings
export DESIGN_NAME = pucdsm_digital
export VERILOG_FILES = $(PROJECT_FOLDER)/rtl/pucdsm_digital.sv $(PROJECT_FOLDER)/rtl/pucdsm_ctrl.sv \
	$(PROJECT_FOLDER)/rtl/pucdsm_decimator.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_FOLDER)/rtl
