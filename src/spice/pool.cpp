// ---------------------------------------------------------------------------
// pool.cpp  forked ngspice workers and a bounded request queue
// ---------------------------------------------------------------------------
#include "spice/pool.h"

#include <poll.h>
#include <sys/resource.h>
#include <sys/socket.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <deque>
#include <iostream>
#include <stdexcept>
#include <thread>

namespace gadrive::spice {

namespace {

void write_all(int fd, const std::string& text) {
  size_t done = 0;
  while (done < text.size()) {
    // a worker that has died must fail the call, not end this process
    ssize_t count = ::send(fd, text.data() + done, text.size() - done, MSG_NOSIGNAL);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe write: ") + std::strerror(errno));
    }
    done += static_cast<size_t>(count);
  }
}

// one line from fd, with leftover bytes kept in buffer; false at end of file
bool read_line(int fd, std::string& buffer, std::string& line) {
  for (;;) {
    auto newline = buffer.find('\n');
    if (newline != std::string::npos) {
      line = buffer.substr(0, newline);
      buffer.erase(0, newline + 1);
      return true;
    }
    char chunk[65536];
    ssize_t count = ::read(fd, chunk, sizeof chunk);
    if (count < 0) {
      if (errno == EINTR) continue;
      throw std::runtime_error(std::string("worker pipe read: ") + std::strerror(errno));
    }
    if (count == 0) return false;
    buffer.append(chunk, static_cast<size_t>(count));
  }
}

// CPU seconds this process has used
double cpu_seconds() {
  rusage usage{};
  ::getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
         1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// what a step of the child cost, measured around it
struct Meter {
  double cpu;
  long   iterations, transient_ops, points;

  explicit Meter(Session& session)
      : cpu(cpu_seconds()), iterations(session.iterations()),
        transient_ops(session.transient_ops()), points(session.points()) {}

  json since(Session& session) const {
    Cost cost;
    cost.count         = 1;
    cost.cpu_seconds   = cpu_seconds() - cpu;
    cost.iterations    = session.iterations() - iterations;
    cost.transient_ops = session.transient_ops() - transient_ops;
    cost.points        = session.points() - points;
    return to_json(cost);
  }
};

[[noreturn]] void child_main(int fd, const std::string& run_folder, const Settings& settings,
                             const Setup& setup, const Handler& handler) {
  std::string buffer;
  std::string line;
  int         status = 0;
  try {
    Session session(run_folder, settings);
    double load_cpu = cpu_seconds();
    setup(session);
    Cost load;
    load.count       = 1;
    load.cpu_seconds = cpu_seconds() - load_cpu;
    load.iterations  = session.iterations();
    bool first       = true;
    while (read_line(fd, buffer, line)) {
      json request = json::parse(line);
      if (request.value("op", "") == "quit") break;
      // the handler's reply travels inside an envelope with its cost
      json envelope;
      Meter meter(session);
      try {
        envelope["reply"] = handler(session, request);
        if (!envelope["reply"].is_object()) throw std::runtime_error("handler reply is not an object");
      } catch (const std::exception& error) {
        std::string message = error.what();
        if (message.find(session.deck_path()) == std::string::npos)
          message += " (deck " + session.deck_path() + ")";
        envelope = json{{"error", message}};
      }
      try {
        envelope["cost"] = meter.since(session);
      } catch (const std::exception& error) {
        envelope = json{{"error", std::string("cost of the request: ") + error.what()}};
      }
      if (first) envelope["load_cost"] = to_json(load);
      first = false;
      write_all(fd, envelope.dump() + "\n");
    }
  } catch (const std::exception& error) {
    // setup failed: answer every request with the reason
    json reply = json{{"error", error.what()}};
    try {
      while (read_line(fd, buffer, line)) {
        if (json::parse(line).value("op", "") == "quit") break;
        write_all(fd, reply.dump() + "\n");
      }
    } catch (...) {
    }
    status = 1;
  }
  ::close(fd);
  std::_Exit(status);
}

}  // namespace

// ---------------------------------------------------------------------------
// cost
// ---------------------------------------------------------------------------
void Cost::add(const Cost& other) {
  count += other.count;
  points += other.points;
  iterations += other.iterations;
  transient_ops += other.transient_ops;
  cpu_seconds += other.cpu_seconds;
}

json to_json(const Cost& cost) {
  return json{{"count", cost.count},           {"points", cost.points},
              {"iterations", cost.iterations}, {"transient_ops", cost.transient_ops},
              {"cpu_seconds", cost.cpu_seconds}};
}

Cost cost_from_json(const json& data) {
  Cost cost;
  cost.count         = data.at("count").get<long>();
  cost.points        = data.at("points").get<long>();
  cost.iterations    = data.at("iterations").get<long>();
  cost.transient_ops = data.at("transient_ops").get<long>();
  cost.cpu_seconds   = data.at("cpu_seconds").get<double>();
  return cost;
}

// ---------------------------------------------------------------------------
// worker
// ---------------------------------------------------------------------------
Worker::Worker(std::string name, std::string run_folder, Settings settings, Setup setup,
               Handler handler)
    : name_(std::move(name)), run_folder_(std::move(run_folder)), settings_(std::move(settings)),
      setup_(std::move(setup)), handler_(std::move(handler)) {}

void Worker::start() {
  int pair[2];
  if (::socketpair(AF_UNIX, SOCK_STREAM, 0, pair) != 0)
    throw std::runtime_error("socketpair: " + std::string(std::strerror(errno)));
  // A child inherits what the parent has not yet written out: flush first,
  // or a figure printed before a worker starts is printed twice.
  std::cout.flush();
  std::cerr.flush();
  std::fflush(nullptr);
  pid_ = ::fork();
  if (pid_ < 0) throw std::runtime_error("fork: " + std::string(std::strerror(errno)));
  if (pid_ == 0) {
    ::close(pair[0]);
    child_main(pair[1], run_folder_, settings_, setup_, handler_);
  }
  ::close(pair[1]);
  socket_ = pair[0];
}

Worker::~Worker() {
  if (socket_ >= 0) {
    try {
      write_all(socket_, json{{"op", "quit"}}.dump() + "\n");
    } catch (...) {
    }
    ::close(socket_);
  }
  if (pid_ > 0) {
    int status = 0;
    ::waitpid(pid_, &status, 0);
  }
}

void Worker::send(const json& request) {
  if (pid_ < 0) start();
  last_op_ = request.value("op", "request");
  write_all(socket_, request.dump() + "\n");
}

json Worker::receive() {
  std::string line;
  if (socket_ < 0 || !read_line(socket_, pending_, line))
    throw std::runtime_error("worker " + name_ + " ended without a reply");
  json envelope = json::parse(line);
  if (envelope.contains("load_cost")) costs_["load"].add(cost_from_json(envelope["load_cost"]));
  if (envelope.contains("cost")) costs_[last_op_].add(cost_from_json(envelope["cost"]));
  if (envelope.contains("error")) return json{{"error", envelope["error"]}};
  if (!envelope.contains("reply")) throw std::runtime_error("worker " + name_ + " sent no reply");
  return envelope["reply"];
}

json Worker::call(const json& request) {
  send(request);
  json reply = receive();
  if (reply.contains("error"))
    throw SpiceError("worker " + name_ + ": " + reply["error"].get<std::string>());
  return reply;
}

// ---------------------------------------------------------------------------
// pool
// ---------------------------------------------------------------------------
size_t Pool::add(std::string name, std::string run_folder, Settings settings, Setup setup,
                 Handler handler, int workers) {
  if (workers < 1) throw std::runtime_error("group " + name + " needs one worker or more");
  Group group;
  group.name = name;
  for (int k = 0; k < workers; ++k) {
    std::string suffix = k == 0 ? "" : "-" + std::to_string(k + 1);
    group.workers.push_back(std::make_unique<Worker>(name + suffix, run_folder + suffix, settings,
                                                     setup, handler));
  }
  groups_.push_back(std::move(group));
  return groups_.size() - 1;
}

std::vector<json> Pool::run(const std::vector<std::pair<size_t, json>>& requests) {
  for (const auto& [group, request] : requests)
    if (group >= groups_.size())
      throw std::runtime_error("request for group " + std::to_string(group) + " of " +
                               std::to_string(groups_.size()));

  // every worker by (group, index); busy holds its request index or -1
  std::vector<Worker*> workers;
  std::vector<size_t>  owner_group;
  for (size_t g = 0; g < groups_.size(); ++g)
    for (auto& worker : groups_[g].workers) {
      workers.push_back(worker.get());
      owner_group.push_back(g);
    }
  std::vector<json>   replies(requests.size());
  std::vector<size_t> answered_by(requests.size(), 0);
  std::vector<int>    busy(workers.size(), -1);
  std::deque<size_t>  queue;
  for (size_t k = 0; k < requests.size(); ++k) queue.push_back(k);
  int in_flight = 0;

  while (!queue.empty() || in_flight > 0) {
    // start what may start: the first idle worker of the request's group
    for (auto it = queue.begin(); it != queue.end() && in_flight < jobs_;) {
      size_t group = requests[*it].first;
      size_t idle  = workers.size();
      for (size_t w = 0; w < workers.size() && idle == workers.size(); ++w)
        if (owner_group[w] == group && busy[w] < 0) idle = w;
      if (idle < workers.size()) {
        workers[idle]->send(requests[*it].second);
        busy[idle] = static_cast<int>(*it);
        ++in_flight;
        it = queue.erase(it);
      } else {
        ++it;
      }
    }

    // wait for any reply
    std::vector<pollfd> polls;
    std::vector<size_t> owners;
    for (size_t w = 0; w < workers.size(); ++w)
      if (busy[w] >= 0) {
        polls.push_back(pollfd{workers[w]->fd(), POLLIN, 0});
        owners.push_back(w);
      }
    if (::poll(polls.data(), polls.size(), -1) < 0 && errno != EINTR)
      throw std::runtime_error("poll: " + std::string(std::strerror(errno)));
    for (size_t p = 0; p < polls.size(); ++p) {
      if (polls[p].revents == 0) continue;
      size_t w       = owners[p];
      size_t k       = static_cast<size_t>(busy[w]);
      replies[k]     = workers[w]->receive();
      answered_by[k] = w;
      busy[w]        = -1;
      --in_flight;
    }
  }

  for (size_t k = 0; k < replies.size(); ++k)
    if (replies[k].contains("error")) {
      const Worker& worker = *workers[answered_by[k]];
      throw SpiceError("worker " + worker.name() + " (run folder " + worker.run_folder() + "): " +
                       replies[k]["error"].get<std::string>());
    }
  return replies;
}

json Pool::cost_report() const {
  json rows = json::array();
  for (const auto& group : groups_)
    for (const auto& worker : group.workers)
      for (const auto& [op, cost] : worker->costs()) {
        json row = to_json(cost);
        row["worker"] = worker->name();
        row["group"]  = group.name;
        row["op"]     = op;
        rows.push_back(row);
      }
  return rows;
}

int workers_per_group(int jobs, size_t groups) {
  if (groups == 0) return 1;
  int share = (jobs + static_cast<int>(groups) - 1) / static_cast<int>(groups);
  return share < 1 ? 1 : share;
}

int default_jobs() {
  if (const char* text = std::getenv("GADRIVE_JOBS")) {
    int jobs = std::atoi(text);
    if (jobs > 0) return jobs;
  }
  unsigned cores = std::thread::hardware_concurrency();
  return cores == 0 ? 1 : static_cast<int>(cores);
}

}  // namespace gadrive::spice
