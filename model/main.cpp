#include "Vbq_model.h"
#include "verilated.h"
#include <cstdio>
#include <memory>

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vbq_model>(context.get());

    model->clk = 0;
    model->eval();
    // a clock edge a phase, bounded by count so a model that never finishes still stops
    for (long edge = 0; edge < 4000000 && !model->done && !context->gotFinish(); ++edge) {
        model->clk = !model->clk;
        model->eval();
    }
    bool finished = model->done;
    model->final();
    if (!finished) {
        std::fprintf(stderr, "bq_model: the record did not complete\n");
        return 1;
    }
    return 0;
}
