# ==============================================================================
# model.mk  build rules of the C++ receiver model
# ==============================================================================

MODEL_BUILD   := build/model
MODEL_CXX     ?= g++
MODEL_FLAGS   := -std=c++17 -O2 -Wall -Wextra -pedantic
MODEL_CORE    := parameters read_channel receiver eye_diagram
MODEL_OBJECTS := $(MODEL_CORE:%=$(MODEL_BUILD)/%.o)
MODEL_HEADERS := $(wildcard model/*.h)
MODEL_LIBRARY := $(MODEL_BUILD)/libgisdq_model.a
MODEL_EYE     := $(MODEL_BUILD)/eye
MODEL_TEST    := $(MODEL_BUILD)/model_test

.PHONY: model-build model-test train

model-build: $(MODEL_LIBRARY) $(MODEL_EYE) $(MODEL_TEST)

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_FLAGS) -c $< -o $@

$(MODEL_LIBRARY): $(MODEL_OBJECTS)
	rm -f $@
	ar rcs $@ $^

$(MODEL_EYE): $(MODEL_BUILD)/eye.o $(MODEL_LIBRARY)
	$(MODEL_CXX) $(MODEL_FLAGS) $^ -o $@

$(MODEL_TEST): $(MODEL_BUILD)/model_test.o $(MODEL_LIBRARY)
	$(MODEL_CXX) $(MODEL_FLAGS) $^ -o $@

model-test: $(MODEL_TEST)
	@mkdir -p $(MODEL_BUILD)/test
	$(MODEL_TEST) $(MODEL_BUILD)/test

# ------------------------------------------------------------------------------
# Training on the model at one corner
# ------------------------------------------------------------------------------

train: corner-check model-build logic-build
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/train-$(CORNER)
	cat build/train-$(CORNER)/spec/model/$(CORNER)/training_trace.txt
